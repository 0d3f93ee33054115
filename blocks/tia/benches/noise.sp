tia noise: input-referred current noise at 1 MHz, with the thermal noise of R2 added
xdut vdd 0 in out out tia
vvdd vdd 0 {vdd}
cin in 0 {c0}
cl out 0 {cl}
iin in 0 dc 0 ac 1
* the corner's temperature, read back in the control block
btemp celsius 0 v = temper
rtemp celsius 0 1

* a start near the operating point, for the mismatch samples
.nodeset v(in)=0.22 v(out)=0.22 v(xdut.y)=0.85 v(xdut.x1)=0.75 v(xdut.da)=0.84 v(xdut.tail)=1.3
+ v(xdut.nb)=0.62 v(xdut.pb)=0.37 v(xdut.pf)=0.37 v(xdut.rs)=0.075 v(xdut.su)=0 v(xdut.pb2)=0.7
+ v(xdut.ns)=0.68 v(xdut.ref)=0.22

.control
set num_threads=1
op
let kelvin = v(celsius) + 273.15

* R2 as the transimpedance at 100 kHz
ac lin 1 100k 100k
let r2 = vm(out)

noise v(out) iin lin 1 1meg 1meg
let amplifier = inoise_spectrum

* the kit's res_xhigh_po body is noiseless in ngspice, so 4kT/R2 is added here
let boltzmann = 1.380649e-23
let resistor = sqrt(4 * boltzmann * op1.kelvin / ac1.r2)
let in_1meg = sqrt(amplifier^2 + resistor^2) * 1e12
let in_amplifier = amplifier * 1e12
let in_r2 = resistor * 1e12
print in_1meg in_amplifier in_r2
.endc
.end
