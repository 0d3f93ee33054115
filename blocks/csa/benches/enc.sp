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
* plot names shift with the operating point's tries, so values cross plots as variables
.include $ROOT/blocks/csa/benches/operating_point.spice
let leakamps = v(leak)
set leakamps = "$&leakamps"
tran 2n 4u 0 10n
meas tran base avg v(out) from=1u to=2u
meas tran low min v(out) from=2u to=4u
let electron = (base - low) / 10e-15 * 1.602177e-19
set electron = "$&electron"

* every source in the cell is integrated from 100 Hz, where the CR-RC passes almost nothing, to 1 GHz; no
* res_xhigh_po sits on a port, so none of their missing body noise is added here (the plain-resistor run has it)
noise v(out) iq dec 20 100 1g

* the leakage is an ideal source, so its shot noise 2qI is added through the gain from IN to OUT
setplot noise1
let gain2 = (real(onoise_spectrum) / real(inoise_spectrum))^2
let hertz = real(frequency)
let points = length(hertz)
let area = 0
let k = 1
while k < points
  let area = area + 0.5 * (gain2[k] + gain2[k - 1]) * (hertz[k] - hertz[k - 1])
  let k = k + 1
end
let shot = 2 * 1.602177e-19 * $leakamps * area
set shot = "$&shot"
setplot noise2
let enc = sqrt(onoise_total^2 + $shot) / $electron
let noise_out = sqrt(onoise_total^2 + $shot) * 1e6
let enc_leakage = sqrt($shot) / $electron
print enc noise_out enc_leakage
.endc
.end
