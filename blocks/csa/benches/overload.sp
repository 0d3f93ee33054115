csa overload: time after a 1 pC charge until a 10 fC charge is within 2% of its gain before it
xdut vdd 0 in pre out csa
vvdd vdd 0 {vdd}
cdet in 0 {cdet}
cl out 0 {cl}
ileak 0 in {ileak}
* a 10 fC reference at 2 us and 1 pC at 10 us
iq 0 in pwl(0 0 2u 0 2.001u 10u 2.002u 0 10u 0 10.001u 1m 10.002u 0)
* 10 fC probes every 5 us from 15 us
iprobe 0 in pulse(0 10u 15u 1n 1n 1p 5u)


.include $ROOT/blocks/csa/benches/nodeset.spice

.control
set num_threads=1
.include $ROOT/blocks/csa/benches/operating_point.spice
tran 2n 113u 0 10n
meas tran base avg v(out) from=1u to=2u
meas tran low min v(out) from=2u to=5u
let reference = base - low

* each probe from OUT just before it; the figure is the first probe after which every one is within 2%
let t_overload = 100
let probe = 0
while probe < 20
  let start = 15u + 5u * probe
  let just_before = start - 10n
  let end = start + 3u
  meas tran before find v(out) at=$&just_before
  meas tran after min v(out) from=$&start to=$&end
  let error = abs((before - after) / reference - 1)
  if error > 0.02
    let t_overload = 100
  else
    if t_overload = 100
      let t_overload = (start - 10u) * 1e6
    end
  end
  let probe = probe + 1
end
print t_overload
.endc
.end
