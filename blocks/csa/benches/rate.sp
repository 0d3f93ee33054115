csa rate: amplitude of the 10th of periodic 50 fC charges against the first of the same train
xdut vdd 0 in pre out csa
vvdd vdd 0 {vdd}
cdet in 0 {cdet}
cl out 0 {cl}
ileak 0 in {ileak}
* ten 2 ns triangles of 50 fC from 5 us, one period apart; a width of 0 would mean the whole run to ngspice
iq 0 in pulse(0 50u 5u 1n 1n 1p {1/frate})
* carries the period into the control block
vperiod tperiod 0 {1/frate}
rperiod tperiod 0 1

.include $ROOT/blocks/csa/benches/nodeset.spice

.control
set num_threads=1
.include $ROOT/blocks/csa/benches/operating_point.spice
let stop = 5u + 9 * v(tperiod) + 3u
tran 2n $&stop 0 10n

* both amplitudes from the baseline before the train, so a pile-up shows as well as a gain change
let tenth = 5u + 9 * v(tperiod)[0]
let tenth_end = tenth + 3u
meas tran base avg v(out) from=3u to=5u
meas tran low1 min v(out) from=5u to=8u
meas tran low10 min v(out) from=$&tenth to=$&tenth_end
let amp1 = base - low1
let amp10 = base - low10
let rate_shift = 100 * abs(amp10 - amp1) / amp1
print rate_shift

* PRE's lowest point over the train, a figure that no row judges
meas tran pre_low min v(pre) from=5u to=$&tenth_end
let pre_min = pre_low
print pre_min
.endc
.end
