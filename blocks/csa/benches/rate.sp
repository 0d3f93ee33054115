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
tran 2n $&stop 0 20n

* both amplitudes from the baseline before the train, so a pile-up shows as well as a gain change
meas tran base avg v(out) from=3u to=5u

* each peak is the vertex of the parabola through the lowest sample and its two neighbours, so the figure
* does not depend on where the samples fall
let period = v(tperiod)[0]
let lows = vector(2)
let peak = 0
while peak < 2
  let opening = 5u + 9 * period * peak
  let inside = (time ge opening) & (time le opening + 3u)
  let masked = v(out) + 1e3 * (1 - inside)
  let k = vecmax((masked eq vecmin(masked)) * vector(length(time)))
  let t0 = time[k - 1]
  let t1 = time[k]
  let y0 = v(out)[k - 1]
  let y1 = v(out)[k]
  let slope0 = (y1 - y0) / (t1 - t0)
  let slope1 = (v(out)[k + 1] - y1) / (time[k + 1] - t1)
  let curve = (slope1 - slope0) / (time[k + 1] - t0)
  let lows[peak] = y1
  if curve > 0
    let vertex = (t0 + t1) / 2 - slope0 / (2 * curve)
    let lows[peak] = y0 + slope0 * (vertex - t0) + curve * (vertex - t0) * (vertex - t1)
  end
  let peak = peak + 1
end
let amp1 = base - lows[0]
let amp10 = base - lows[1]
let rate_shift = 100 * abs(amp10 - amp1) / amp1
print rate_shift

* PRE's lowest point over the train, a figure that no row judges
let tenth_end = 5u + 9 * period + 3u
meas tran pre_low min v(pre) from=5u to=$&tenth_end
let pre_min = pre_low
print pre_min
.endc
.end
