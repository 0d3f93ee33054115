* stand-in for the noise budget, in which the current into IN drives one pole at A and OUT is 1.3 V - 2 v(A)
.subckt csa VDD VSS IN PRE OUT
idraw VDD VSS 0.5m
vsense IN H dc 0
vhold H VSS 0.8
vpre PRE VSS 1.4
fshape VSS A vsense 1
ra A VSS 1.5meg
rb A VSS 3meg
cs A VSS 0.5p
rt T VSS 4meg
gt VSS A T VSS 1u
vbase B VSS 1.3
eout OUT B VSS A 2
.ends
