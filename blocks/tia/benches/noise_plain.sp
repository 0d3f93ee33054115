tia noise with plain resistors: input-referred current noise at 1 MHz, every res_xhigh_po replaced by its value
xdut vdd 0 in out out tia
vvdd vdd 0 {vdd}
cin in 0 {c0}
cl out 0 {cl}
iin in 0 dc 0 ac 1

.include $ROOT/blocks/tia/benches/nodeset.spice

.control
set num_threads=1
noise v(out) iin lin 1 1meg 1meg
let in_1meg = inoise_spectrum * 1e12
print in_1meg
.endc
.end
