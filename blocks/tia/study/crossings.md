# Crossings of the TIA

The specification's thirteen corners cross the processes with temperature and the passives only where R2 moves furthest. `crossings.py` runs the ac, loop, tran, dc and noise benches once, outside CI, at the 32 other crossings of the kit's processes (tt, ss, ff, sf, fs), -40, 27 and 85 C, and typical, high and low passives, with the libs.tech/ngspice models of the own run (`olaprimkit.tempco`). Every binding row is held at every crossing, the transimpedance row included, although the specification binds it at typical passives only.

The netlist is `build/extracted/tia.spice`, which `signoff extract signoff/tia.toml tia` writes from build/tia.gds, unless `--netlist` names another. The script copies it to `build/crossings/netlist.spice` and runs on the copy, because a second extraction rewrites the original while it works. Before the first run it prints the commit and the sha256 of the netlist as extracted. The own run then writes every res_xhigh_po of the copy as the generic `sky130_fd_pr__res_xhigh_po` with its w.

```
build/venv/bin/python blocks/tia/study/crossings.py --jobs 6
```

## Findings

The first run, on commit 331d5e0, stopped at sf_m40_rchigh: the operating point of the ac, loop, tran and noise benches did not converge, and ngspice overflowed in the body expression of an R2 segment during gmin stepping. The benches have since started from a nodeset on the bias, reference and output nodes as well as A1's nodes, and sf_m40_rchigh is a corner of `signoff/tia.toml`, so that signoff runs every row there too.

The first run on the extracted netlist, on commit fd0314d, simulated the resistors with the width-named models that Magic writes (`sky130_fd_pr__res_xhigh_po_1p41` for R2). The libs.tech library sends these to a base model that ignores the passive corners, so R2 moved by about 2.5 % over the passives instead of 15 %, and that run's figures are superseded. With the generic device the extracted netlist shows the full spread. At 27 C the swing of the current run is 445.2 mV at high and 329.1 mV at low passives (tt_27_rchigh and tt_27_rclow), against 445.2 mV and 329.1 mV in the schematic run of commit 8299186.

The older run is on the schematic of commit 8299186, with the constant-gm reference, the separate signal bias line and the resized second stage. Every binding row was met at all 32 crossings.

The current run is on the extracted netlist at commit ec6394b (`build/extracted/tia.spice`, sha256 f59023c905ba), with 6 jobs. All 160 runs gave their figures, and every binding row was met at all 32 crossings. The worst transimpedance and supply current and every DC figure agree with the schematic run to the digits shown. The extracted capacitance shows in the dynamic rows, where the bandwidth at fs_m40_rchigh falls from 6.74 to 6.601 MHz and the settling time there rises from 161.5 to 169.5 ns.

In the current run the highest DC point is fs_m40_rchigh, with a 493.6 mV swing and A1's output at 1.477 V. The supply current is highest at the hot crossings with low passives and reaches 1.303 mA at fs_85_rclow.

## Binding rows

| Row | Limit | Worst, extracted, ec6394b | Crossing | Worst, schematic, 8299186 | Crossing |
|---|---|---|---|---|---|
| transimpedance | 15 to 25 kOhm | 15.2 | fs_85_rclow | 15.2 | fs_85_rclow |
| bandwidth | at least 5 MHz | 6.601 | fs_m40_rchigh | 6.74 | fs_m40_rchigh |
| settling | at most 300 ns | 169.5 | fs_m40_rchigh | 161.5 | fs_m40_rchigh |
| noise | at most 2.5 pA/rtHz | 1.895 | fs_85_rclow | 1.89 | fs_85_rclow |
| supply_current | at most 1.5 mA | 1.303 | fs_85_rclow | 1.303 | fs_85_rclow |
| phase_margin | at least 50 deg | 68.54 | sf_27_rclow | 68.3 | sf_27_rclow |

## DC figures

Supply current in mA at zero and full-scale input, V_Q, swing and A1's output at full scale in mV, from the current run on the extracted netlist at commit ec6394b. The schematic run of commit 8299186 gave the same figures at every crossing.

| Corner | idd | vout | swing | a1_out |
|---|---|---|---|---|
| tt_m40_rchigh | 0.5329 / 0.5349 | 180.9 | 493.6 | 1435 |
| tt_m40_rclow | 0.7271 / 0.7309 | 183.6 | 364.9 | 1295 |
| tt_27_rchigh | 0.7367 / 0.7366 | 218.8 | 445.2 | 1383 |
| tt_27_rclow | 0.9981 / 1 | 220.9 | 329.1 | 1259 |
| tt_85_rchigh | 0.9481 / 0.9454 | 254.9 | 411.3 | 1357 |
| tt_85_rclow | 1.278 / 1.278 | 256.1 | 304 | 1244 |
| ss_m40_rclow | 0.7206 / 0.7252 | 184 | 364.9 | 1321 |
| ss_27_rchigh | 0.7296 / 0.73 | 219.5 | 445.2 | 1411 |
| ss_27_rclow | 0.9884 / 0.991 | 221.3 | 329.1 | 1286 |
| ss_85_rchigh | 0.9383 / 0.9356 | 255.5 | 411.3 | 1385 |
| ff_m40_rclow | 0.7336 / 0.7359 | 183.2 | 364.9 | 1270 |
| ff_27_rchigh | 0.7446 / 0.7431 | 218.2 | 445.2 | 1356 |
| ff_27_rclow | 1.008 / 1.009 | 220.3 | 329.1 | 1233 |
| ff_85_rchigh | 0.9594 / 0.9553 | 254.2 | 411.3 | 1329 |
| sf_m40 | 0.6053 / 0.6113 | 179 | 429.3 | 1324 |
| sf_m40_rchigh | 0.5248 / 0.53 | 177.9 | 493.7 | 1394 |
| sf_m40_rclow | 0.7144 / 0.7212 | 180.2 | 364.9 | 1255 |
| sf_27 | 0.8328 / 0.8372 | 215.7 | 387.2 | 1278 |
| sf_27_rchigh | 0.7247 / 0.7282 | 215 | 445.3 | 1341 |
| sf_27_rclow | 0.9784 / 0.9837 | 216.4 | 329.1 | 1216 |
| sf_85 | 1.068 / 1.07 | 250.6 | 357.7 | 1255 |
| sf_85_rchigh | 0.9319 / 0.9329 | 250.4 | 411.3 | 1312 |
| sf_85_rclow | 1.249 / 1.252 | 250.2 | 304 | 1198 |
| fs_m40 | 0.6248 / 0.6239 | 185.5 | 429.2 | 1406 |
| fs_m40_rchigh | 0.5408 / 0.5388 | 184.1 | 493.6 | 1477 |
| fs_m40_rclow | 0.7393 / 0.7394 | 187.2 | 364.9 | 1336 |
| fs_27 | 0.8613 / 0.8584 | 223.8 | 387.1 | 1364 |
| fs_27_rchigh | 0.7475 / 0.7435 | 222.5 | 445.2 | 1426 |
| fs_27_rclow | 1.016 / 1.014 | 225.3 | 329.1 | 1302 |
| fs_85 | 1.107 / 1.101 | 259.8 | 357.6 | 1344 |
| fs_85_rchigh | 0.9625 / 0.9556 | 258.9 | 411.3 | 1401 |
| fs_85_rclow | 1.303 / 1.299 | 260.9 | 304 | 1289 |
