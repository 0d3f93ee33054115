csa step: charge gain against that at Cdet = 10 pF, and PRE's overshoot after a 10 fC charge
xdut vdd 0 in pre out csa
vvdd vdd 0 {vdd}
cdet in 0 {cdet}
cl out 0 {cl}
ileak 0 in {ileak}
iq 0 in pwl(0 0 2u 0 2.001u 10u 2.002u 0)


.include $ROOT/blocks/csa/benches/nodeset.spice

.control
set num_threads=1
.include $ROOT/blocks/csa/benches/operating_point.spice
tran 2n 6u 0 10n
meas tran base avg v(out) from=1u to=2u
meas tran low min v(out) from=2u to=5u
let gain = (base - low) / 10 * 1000
set gain_here = "$&gain"

* PRE decays through the feedback device while it settles, so the settled step is the exponential through
* PRE's excursion at 2 and 3 us after the charge, taken back to the time of PRE's extreme
meas tran rest avg v(pre) from=1u to=2u
meas tran extreme min v(pre) from=2u to=4u
meas tran when_extreme min_at v(pre) from=2u to=4u
meas tran at_a find v(pre) at=4u
meas tran at_b find v(pre) at=5u
let early = rest - at_a
let late = rest - at_b
let decay = 1u / ln(early / late)
let settled = early * exp((4u - when_extreme) / decay)
let pre_overshoot = 100 * ((rest - extreme) / settled - 1)
if pre_overshoot < 0
  let pre_overshoot = 0
end
print pre_overshoot

* the same charge at Cdet = 10 pF, only for the detectors that the gain row compares (5 and 20 pF)
let detector = @cdet[capacitance]
if (detector > 2p) & (detector < 30p) & (abs(detector - 10p) > 1f)
  alter cdet 10p
  tran 2n 4u 0 10n
  meas tran base_ref avg v(out) from=1u to=2u
  meas tran low_ref min v(out) from=2u to=4u
  let gain_ref = (base_ref - low_ref) / 10 * 1000
  let gain_dev = 100 * ($gain_here - gain_ref) / gain_ref
  print gain_dev
end
.endc
.end
