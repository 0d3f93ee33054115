tia ac: transimpedance at 100 kHz, -3 dB bandwidth and output impedance at 1 MHz
xdut vdd 0 in out out tia
vvdd vdd 0 {vdd}
cin in 0 {c0}
cl out 0 {cl}
* sensor current drawn out of IN
iin in 0 dc 0 ac 1
* test current into OUT, for the output impedance
iout 0 out dc 0 ac 0

.include $ROOT/blocks/tia/benches/nodeset.spice

.control
set num_threads=1
ac dec 50 10k 1g
meas ac zt_ohm find vm(out) at=100k
let limit = zt_ohm / sqrt(2)
meas ac bw_hz when vm(out)=limit fall=1
let zt_100k = zt_ohm / 1000
let bw_3db = bw_hz / 1e6
print zt_100k bw_3db

* closed-loop output impedance, in Ohm
alter iin ac=0
alter iout ac=1
ac lin 1 1meg 1meg
let zout_1meg = vm(out)
print zout_1meg
.endc
.end
