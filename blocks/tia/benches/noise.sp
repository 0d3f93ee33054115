tia noise: input-referred current noise at 1 MHz, with the thermal noise of R2 added
xdut vdd 0 in out out tia
vvdd vdd 0 {vdd}
cin in 0 {c0}
cl out 0 {cl}
iin in 0 dc 0 ac 1
* the corner's temperature, read back in the control block
btemp celsius 0 v = temper
rtemp celsius 0 1

.include $ROOT/blocks/tia/benches/nodeset.spice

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
