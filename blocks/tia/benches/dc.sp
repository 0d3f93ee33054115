tia dc: supply current at zero and full-scale input, output voltage, swing and A1's output
xdut vdd 0 in out out tia
vvdd vdd 0 {vdd}
cin in 0 {c0}
cl out 0 {cl}
iin in 0 dc 0
* carries istep into the control block
vfull full 0 dc {istep}
rfull full 0 1

* a start near the operating point, for the mismatch samples
.nodeset v(in)=0.22 v(out)=0.22 v(xdut.y)=0.85 v(xdut.x1)=0.75 v(xdut.da)=0.84 v(xdut.tail)=1.3
+ v(xdut.nb)=0.62 v(xdut.pb)=0.37 v(xdut.pf)=0.37 v(xdut.rs)=0.075 v(xdut.su)=0 v(xdut.pb2)=0.7
+ v(xdut.ns)=0.68 v(xdut.ref)=0.22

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
