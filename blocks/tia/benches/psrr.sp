tia psrr: supply rejection at 1 MHz, as the inverse of the supply-to-output gain
xdut vdd 0 in out out tia
vvdd vdd 0 dc {vdd} ac 1
cin in 0 {c0}
cl out 0 {cl}
iin in 0 dc 0

.include $ROOT/blocks/tia/benches/nodeset.spice

.control
set num_threads=1
ac lin 1 1meg 1meg
let psrr_1meg = -db(v(out))
print psrr_1meg
.endc
.end
