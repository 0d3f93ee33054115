* stand-in for the tia: one pole of 19k and 1.2p on IN, inverted onto OUT
.subckt tia in out
r1 in 0 19k
c1 in 0 1.2p
e1 out 0 0 in 1
.ends
