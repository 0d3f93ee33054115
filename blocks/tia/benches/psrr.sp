tia psrr: supply rejection at 1 MHz, as the inverse of the supply-to-output gain
xdut vdd 0 in out out tia
vvdd vdd 0 dc {vdd} ac 1
cin in 0 {c0}
cl out 0 {cl}
iin in 0 dc 0

* a start near the operating point, for the mismatch samples
.nodeset v(in)=0.22 v(out)=0.22 v(xdut.y)=0.85 v(xdut.x1)=0.75 v(xdut.da)=0.84 v(xdut.tail)=1.3
+ v(xdut.nb)=0.62 v(xdut.pb)=0.37 v(xdut.pf)=0.37 v(xdut.rs)=0.075 v(xdut.su)=0 v(xdut.pb2)=0.7
+ v(xdut.ns)=0.68 v(xdut.ref)=0.22

.control
set num_threads=1
ac lin 1 1meg 1meg
let psrr_1meg = -db(v(out))
print psrr_1meg
.endc
.end
