csa dc: supply current, output baseline, PRE's rest level, and the baseline's shift from 0 to the leakage
xdut vdd 0 in pre out csa
vvdd vdd 0 {vdd}
cdet in 0 {cdet}
cl out 0 {cl}
ileak 0 in {ileak}
* carries the leakage into the control block
vleak leak 0 {ileak}
rleak leak 0 1


.include $ROOT/blocks/csa/benches/nodeset.spice

.control
set num_threads=1
.include $ROOT/blocks/csa/benches/operating_point.spice
let idd = -i(vvdd) * 1000
let vout = v(out) * 1000
let pre_rest = v(pre)
let in_rest = v(in)
let leaky = v(out)
set leaky = "$&leaky"
print idd vout pre_rest in_rest

alter ileak dc = 0
.include $ROOT/blocks/csa/benches/operating_point.spice
let leak_shift = abs($leaky - v(out)) * 1000
print leak_shift
.endc
.end
