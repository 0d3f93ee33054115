tia dc: supply current at zero and full-scale input, output voltage, swing and A1's output
xdut vdd 0 in out out tia
vvdd vdd 0 {vdd}
cin in 0 {c0}
cl out 0 {cl}
iin in 0 dc 0
* carries istep into the control block
vfull full 0 dc {istep}
rfull full 0 1

.include $ROOT/blocks/tia/benches/nodeset.spice

.control
set num_threads=1
op
let idd = -i(vvdd) * 1000
let vout = v(out) * 1000
let quiescent = v(out)
print idd vout

let step = v(full)
alter iin dc = $&step
op
let idd = -i(vvdd) * 1000
let swing = (v(out) - op1.quiescent) * 1000
let a1_out = v(xdut.y) * 1000
print idd swing a1_out
.endc
.end
