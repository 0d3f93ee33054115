csa startup: time from the end of a VDD ramp until the supply current reaches 90% of its live value and OUT settles
xdut vdd 0 in pre out csa
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
cdet in 0 {cdet}
cl out 0 {cl}
* the leakage comes up with VDD. at VDD = 0 only gmin holds IN, and 1 nA puts it near 500 V at tt_m40
ileak 0 in dc {ileak} pwl(0 0 {ramp} {ileak})
.param ramp=1u


.include $ROOT/blocks/csa/benches/nodeset.spice

.control
set num_threads=1
* the operating point takes the source's dc value, so it shows the live current and OUT's resting level
.include $ROOT/blocks/csa/benches/operating_point.spice
let live = -i(vvdd)
let rest = v(out)
set live = "$&live"
set rest = "$&rest"
let idd_live = live * 1000
print idd_live

* each ramp starts from the circuit's solution at VDD = 0 and is followed by a 150 us window, longer than the
* 100 us that t_ready is held to. a circuit that never gets there prints the window length
foreach ramp 1u 1m
  alterparam ramp = $ramp
  reset
  let ramp_end = $ramp
  let window_end = ramp_end + 150u
  * at most 1 us a step, which keeps the 1 ms ramp's run short
  tran 10n $&window_end 0 1u

  let ramp_end = $ramp
  let short = -i(vvdd) - 0.9 * $live
  let away = abs(v(out) - $rest) - 5m
  let last = length(time) - 1

  * supply current
  if short[last] < 0
    let t_start = 150
  else
    meas tran reached when short=0 cross=last
    let t_start = (reached - ramp_end) * 1e6
    if t_start < 0
      let t_start = 0
    end
  end

  * OUT within 5 mV of its operating point
  if away[last] > 0
    let t_ready = 150
  else
    meas tran settled when away=0 cross=last
    let t_ready = (settled - ramp_end) * 1e6
    if t_ready < 0
      let t_ready = 0
    end
  end
  print t_start t_ready
end
.endc
.end
