kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_85"
process = "ss"
vdd = 1.8
temp = 85

[[corner]]
name = "ff_85"
process = "ff"
vdd = 1.8
temp = 85

[[spec]]
name = "transimpedance"
about = "Transimpedance at 100 kHz"
figure = "ac.zt_100k"
unit = "kOhm"
min = 15
max = 25
cell = "tia"

[[spec]]
name = "bandwidth"
about = "-3 dB bandwidth"
figure = "ac.bw_3db"
unit = "MHz"
min = 5
cell = "tia"

[[spec]]
name = "psrr"
about = "PSRR at 1 MHz"
figure = "psrr.psrr_1meg"
unit = "dB"
min = 30
cell = "tia"
stretch = true
