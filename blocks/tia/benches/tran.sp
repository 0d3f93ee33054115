tia tran: 0.1% settling of each edge of an istep pulse, and overshoot
xdut vdd 0 in out out tia
vvdd vdd 0 {vdd}
cin in 0 {c0}
cl out 0 {cl}
* sensor current drawn out of IN: rising edge at 0.1 us, falling edge at 0.6 us
iin in 0 dc 0 pwl(0 0 100n 0 101n {istep} 600n {istep} 601n 0)

.include $ROOT/blocks/tia/benches/nodeset.spice

.control
set num_threads=1
tran 0.5n 1.1u 0 0.5n

* settled levels from the last 100 ns of each window
meas tran low avg v(out) from=0 to=99n
meas tran high avg v(out) from=500n to=600n
meas tran rest avg v(out) from=1.0u to=1.1u
let step = abs(high - low)
let band = 1e-3 * step

* each window is 0.5 us long, 0.3 us past the slowest edge of a whole run (blocks/tia/study/tran_window.md);
* a loop that never enters the band prints the window length
let error_rise = abs(v(out) - high) - band
let error_fall = abs(v(out) - rest) - band
meas tran end_rise find error_rise at=599n
meas tran end_fall find error_fall at=1.099u
if end_rise > 0
  let settle_rise = 500
else
  meas tran last_rise when error_rise=0 cross=last from=101n to=599n
  let settle_rise = (last_rise - 100n) * 1e9
end
if end_fall > 0
  let settle_fall = 500
else
  meas tran last_fall when error_fall=0 cross=last from=601n to=1.099u
  let settle_fall = (last_fall - 600n) * 1e9
end
let settle_0p1 = settle_rise
print settle_0p1
let settle_0p1 = settle_fall
print settle_0p1

meas tran peak max v(out) from=101n to=600n
meas tran dip min v(out) from=601n to=1.1u
let overshoot = 100 * (peak - high) / step
print overshoot
let overshoot = 100 * (rest - dip) / step
print overshoot
.endc
.end
