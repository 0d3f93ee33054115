csa startup: time from the end of a VDD ramp until the supply current reaches 90% of its live value
xdut vdd 0 in pre out csa
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
cdet in 0 {cdet}
cl out 0 {cl}
ileak 0 in {ileak}
.param ramp=1u

.include $ROOT/blocks/csa/benches/nodeset.spice

.control
set num_threads=1
* the operating point takes the source's dc value, so it shows the live current
.include $ROOT/blocks/csa/benches/operating_point.spice
let live = -i(vvdd)
let idd_live = live * 1000
print idd_live

* each ramp starts from a dead circuit (uic, every node at 0 V) and is followed by a 20 us window;
* a circuit that never reaches the threshold prints the window length. the time step is coarse but at
* most 0.2 us, so that the window after the 1 ms ramp is resolved too
foreach ramp 1u 1m
  alterparam ramp = $ramp
  reset
  let ramp_end = $ramp
  let window_end = ramp_end + 20u
  let coarse = ramp_end / 50
  tran $&coarse $&window_end 0 0.2u uic
  let ramp_end = $ramp
  let window_end = ramp_end + 20u
  let short = -i(vvdd) - 0.9 * op1.live
  let near_end = window_end - 0.5u
  meas tran short_end find short at=$&near_end
  if short_end < 0
    let t_start = 20
  else
    meas tran reached when short=0 cross=last
    let t_start = (reached - ramp_end) * 1e6
    if t_start < 0
      let t_start = 0
    end
  end
  print t_start
end
.endc
.end
