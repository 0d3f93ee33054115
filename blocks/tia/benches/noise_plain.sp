tia noise with plain resistors: input-referred current noise at 1 MHz, every res_xhigh_po replaced by its value
xdut vdd 0 in out out tia
vvdd vdd 0 {vdd}
cin in 0 {c0}
cl out 0 {cl}
iin in 0 dc 0 ac 1

* a start near the operating point, for the mismatch samples
.nodeset v(in)=0.22 v(out)=0.22 v(xdut.y)=0.85 v(xdut.x1)=0.75 v(xdut.da)=0.84 v(xdut.tail)=1.3
+ v(xdut.nb)=0.62 v(xdut.pb)=0.37 v(xdut.pf)=0.37 v(xdut.rs)=0.075 v(xdut.su)=0 v(xdut.pb2)=0.7
+ v(xdut.ns)=0.68 v(xdut.ref)=0.22

.control
set num_threads=1
noise v(out) iin lin 1 1meg 1meg
let in_1meg = inoise_spectrum * 1e12
print in_1meg
.endc
.end
