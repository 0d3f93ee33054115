* run at ss_85 with C0 = 20 pF, one pole in place of the TIA
.include cells.spice
xdut in out tia
iin in 0 dc 0 pwl(0 0 100n 0 101n 20u 2.1u 20u 2.101u 0)
.control
set num_threads=1
tran 1n 4.1u 0 1n
meas tran high avg v(out) from=2.0u to=2.1u
print high
.endc
.end
