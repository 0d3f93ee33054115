* stand-in for the tia: one pole of 20k and 1p on IN, inverted onto OUT
.subckt tia in out
r1 in 0 20k
c1 in 0 1p
e1 out 0 0 in 1
.ends
