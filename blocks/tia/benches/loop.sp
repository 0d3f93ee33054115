tia loop: phase margin of the R2 loop and the drop of its 1 kHz gain at full-scale input, Tian probe between OUT and FB
xdut vdd 0 in out fb tia
vvdd vdd 0 {vdd}
cin in 0 {c0}
cl out 0 {cl}
* sensor current drawn out of IN
iin in 0 dc 0 ac 0
* probe: voltage source from OUT to FB and current injection into FB
vprobe out fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.include $ROOT/blocks/tia/benches/nodeset.spice

.control
set num_threads=1

* transimpedance at 100 kHz, for the full-scale current
alter iin ac=1
ac lin 1 100k 100k
let zt = vm(out)
alter iin ac=0

* double injection at zero input: T = (Tv Ti - 1) / (Tv + Ti + 2)
alter vprobe ac=1
ac dec 50 1k 1g
alter vprobe ac=0
alter iprobe ac=1
ac dec 50 1k 1g
alter iprobe ac=0
let tv = -ac2.v(out) / ac2.v(fb)
let ti = -ac3.i(vprobe) / (ac3.i(vprobe) + 1)
let gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
meas ac crossover when gain_db=0 fall=1
meas ac phase_at find phase at=crossover
meas ac dc_gain find gain_db at=1k
let pm = 180 + phase_at
let f_cross = crossover / 1e6
print pm f_cross dc_gain

* the same at 0.5 V over the transimpedance drawn out of IN
let full = 0.5 / ac1.zt
alter iin dc = $&full
alter vprobe ac=1
ac dec 10 1k 10k
alter vprobe ac=0
alter iprobe ac=1
ac dec 10 1k 10k
let tv_full = -ac4.v(out) / ac4.v(fb)
let ti_full = -ac5.i(vprobe) / (ac5.i(vprobe) + 1)
let gain_full = db((tv_full * ti_full - 1) / (tv_full + ti_full + 2))
meas ac full_gain find gain_full at=1k
let gain_drop = ac3.dc_gain - full_gain
print gain_drop
.endc
.end
