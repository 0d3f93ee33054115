tia ac: transimpedance at 100 kHz and -3 dB bandwidth
xdut vdd 0 in out out tia
vvdd vdd 0 {vdd}
cin in 0 {c0}
cl out 0 {cl}
* sensor current drawn out of IN
iin in 0 dc 0 ac 1

* a start near the operating point, for the mismatch samples
.nodeset v(in)=0.22 v(out)=0.22 v(xdut.y)=0.85 v(xdut.x1)=0.75 v(xdut.da)=0.84 v(xdut.tail)=1.3
+ v(xdut.nb)=0.62 v(xdut.pb)=0.37 v(xdut.pf)=0.37 v(xdut.rs)=0.075 v(xdut.su)=0 v(xdut.pb2)=0.7
+ v(xdut.ns)=0.68 v(xdut.ref)=0.22

.control
set num_threads=1
ac dec 50 10k 1g
meas ac zt_ohm find vm(out) at=100k
let limit = zt_ohm / sqrt(2)
meas ac bw_hz when vm(out)=limit fall=1
let zt_100k = zt_ohm / 1000
let bw_3db = bw_hz / 1e6
print zt_100k bw_3db
.endc
.end
