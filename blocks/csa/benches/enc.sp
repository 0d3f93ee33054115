csa enc: equivalent noise charge at OUT, the shaper's output noise over the peak of one electron
xdut vdd 0 in pre out csa
vvdd vdd 0 {vdd}
cdet in 0 {cdet}
cl out 0 {cl}
ileak 0 in {ileak}
* a 10 fC charge at 2 us for the gain, and the noise analysis's input
iq 0 in dc 0 ac 1 pwl(0 0 2u 0 2.001u 10u 2.002u 0)
* carries the leakage into the control block
vleak leak 0 {ileak}
rleak leak 0 1


.include $ROOT/blocks/csa/benches/nodeset.spice

.control
set num_threads=1
.include $ROOT/blocks/csa/benches/operating_point.spice
let leakamps = v(leak)
set leakamps = "$&leakamps"
tran 2n 4u 0 10n
meas tran base avg v(out) from=1u to=2u
meas tran low min v(out) from=2u to=4u
let electron = (base - low) / 10e-15 * 1.602177e-19
set electron = "$&electron"

* sources after the differentiator see only a low-pass, so their 1/f noise reaches far below the shaper's band.
* the start goes down a decade at a time from 1 Hz, to at most 1 mHz, while the lowest decade adds 1% or more
* of ENC. no res_xhigh_po sits on a port, so none of their missing body noise is added here (the plain-resistor
* run has it)
set converged = 0
foreach start 1 100m 10m 1m
  destroy all
  noise v(out) iq dec 20 $start 1g

  * the leakage is an ideal source, so its shot noise 2qI is added through the gain from IN to OUT. the shot
  * noise and the lowest decade are trapezoids of S f over ln f
  setplot noise1
  let hertz = real(frequency)
  let gain2 = (real(onoise_spectrum) / real(inoise_spectrum))^2
  let spectrum = real(onoise_spectrum)^2 + 2 * 1.602177e-19 * $leakamps * gain2
  let last = length(hertz) - 1
  let steps = ln(hertz[1, last]) - ln(hertz[0, last - 1])
  let gain_slices = 0.5 * (gain2[1, last] * hertz[1, last] + gain2[0, last - 1] * hertz[0, last - 1]) * steps
  let slices = 0.5 * (spectrum[1, last] * hertz[1, last] + spectrum[0, last - 1] * hertz[0, last - 1]) * steps
  let lowest = hertz[1, last] le 10.001 * $start
  let shot = 2 * 1.602177e-19 * $leakamps * mean(gain_slices) * last
  let low = mean(slices * lowest) * last
  set shot = "$&shot"
  set low = "$&low"

  setplot noise2
  let enc = sqrt(onoise_total^2 + $shot) / $electron
  let noise_out = sqrt(onoise_total^2 + $shot) * 1e6
  let enc_leakage = sqrt($shot) / $electron
  let enc_from = $start
  let enc_decade = 100 * (1 - sqrt(1 - $low / (onoise_total^2 + $shot)))
  if enc_decade < 1
    set converged = 1
    break
  end
end

if $converged = 0
  echo "error: the lowest decade still adds 1% or more of ENC from 1 mHz"
  quit 1
end
print enc noise_out enc_leakage enc_from enc_decade
.endc
.end
