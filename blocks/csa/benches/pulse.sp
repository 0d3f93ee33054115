csa pulse: charge gain, peaking time, INL, undershoot, recovery and PRE's minimum in one sequenced window
xdut vdd 0 in pre out csa
vvdd vdd 0 {vdd}
cdet in 0 {cdet}
cl out 0 {cl}
ileak 0 in {ileak}
* 1, 10, 50, 100 and 150 fC, 10 us apart, each a 2 ns triangle of the charge's area into IN
iq 0 in pwl(0 0 2u 0 2.001u 1u 2.002u 0 12u 0 12.001u 10u 12.002u 0 22u 0 22.001u 50u 22.002u 0
+ 32u 0 32.001u 100u 32.002u 0 42u 0 42.001u 150u 42.002u 0)


.include $ROOT/blocks/csa/benches/nodeset.spice

.control
set num_threads=1
.include $ROOT/blocks/csa/benches/operating_point.spice

* the step is held to a fiftieth of the 500 ns peaking time; the source's corners are breakpoints
tran 2n 72u 0 10n

* OUT falls for charge into IN; each amplitude is taken from the baseline of the microsecond before it, and
* each peak is the vertex of the parabola through the lowest sample and its two neighbours
let lows = vector(5)
let whens = vector(5)
let bases = vector(5)
let peak = 0
while peak < 5
  let opening = 2u + 10u * peak
  let before = opening - 1u
  meas tran base avg v(out) from=$&before to=$&opening
  let bases[peak] = base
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
  let whens[peak] = t1
  if curve > 0
    let vertex = (t0 + t1) / 2 - slope0 / (2 * curve)
    let lows[peak] = y0 + slope0 * (vertex - t0) + curve * (vertex - t0) * (vertex - t1)
    let whens[peak] = vertex
  end
  let peak = peak + 1
end
let amp1 = bases[0] - lows[0]
let amp10 = bases[1] - lows[1]
let amp50 = bases[2] - lows[2]
let amp100 = bases[3] - lows[3]
let amp150 = bases[4] - lows[4]
let base150 = bases[4]
let when10 = whens[1]
let when150 = whens[4]

let gain = amp10 / 10 * 1000
let t_peak = (when10 - 12u) * 1e9
print gain t_peak

* end-point line through 1 and 150 fC, deviation as a share of the 150 fC amplitude
let slope = (amp150 - amp1) / 149
let dev10 = abs(amp10 - amp1 - 9 * slope)
let dev50 = abs(amp50 - amp1 - 49 * slope)
let dev100 = abs(amp100 - amp1 - 99 * slope)
let worst = dev10
if dev50 > worst
  let worst = dev50
end
if dev100 > worst
  let worst = dev100
end
let inl = 100 * worst / amp150
print inl

* past the baseline means above it, from 2 to 30 us after the 150 fC charge
meas tran high150 max v(out) from=44u to=72u
let undershoot = 100 * (high150 - base150) / amp150
if undershoot < 0
  let undershoot = 0
end
print undershoot

* the last time OUT leaves the 1% band; a pulse still outside it at the window's end prints the window
let outside = abs(v(out) - base150) - 0.01 * amp150
meas tran outside_end find outside at=71.9u
if outside_end > 0
  let t_recover = 30
else
  meas tran left when outside=0 cross=last from=$&when150 to=71.9u
  let t_recover = (left - when150) * 1e6
end
print t_recover

meas tran pre_low min v(pre) from=42u to=45u
let pre_min = pre_low
print pre_min
.endc
.end
