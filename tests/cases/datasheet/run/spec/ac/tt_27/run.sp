* run at tt_27, one pole in place of the TIA
.include cells.spice
xdut in out tia
iin in 0 dc 0 ac 1
.control
set num_threads=1
ac dec 20 10k 1g
meas ac zt_ohm find vm(out) at=100k
let zt_100k = zt_ohm / 1000
print zt_100k
.endc
.end
