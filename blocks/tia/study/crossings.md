# Crossings of the TIA

The specification's thirteen corners cross the processes with temperature and the passives only where R2 moves furthest. `crossings.py` runs the ac, loop, tran, dc and noise benches once, outside CI, at the 32 other crossings of the kit's processes (tt, ss, ff, sf, fs), -40, 27 and 85 C, and typical, high and low passives, with the libs.tech/ngspice models of the own run (`olaprimkit.tempco`). Every binding row is held at every crossing, the transimpedance row included, although the specification binds it at typical passives only.

The netlist is `build/extracted/tia.spice`, which `signoff extract signoff/tia.toml tia` writes from build/tia.gds, unless `--netlist` names another. The script copies it to `build/crossings/netlist.spice` and runs on the copy, because a second extraction rewrites the original while it works. It prints the netlist's sha256 and the commit before the first run.

```
build/venv/bin/python blocks/tia/study/crossings.py --jobs 4
```

## Findings

The first run, on commit 331d5e0, stopped at sf_m40_rchigh: the operating point of the ac, loop, tran and noise benches did not converge, and ngspice overflowed in the body expression of an R2 segment during gmin stepping. The benches have since started from a nodeset on the bias, reference and output nodes as well as A1's nodes, and sf_m40_rchigh is a corner of `signoff/tia.toml`, so that signoff runs every row there too.

The older run recorded below is on the schematic of commit 8299186, with the constant-gm reference, the separate signal bias line and the resized second stage. Every binding row was met at all 32 crossings.

The current run is on the extracted netlist at commit fd0314d (`build/extracted/tia.spice`, sha256 f59023c905ba), with 4 jobs. `crossings.py` carried its copy to `build/crossings/netlist.spice` as an uncommitted change when it ran. Every binding row was met at all 32 crossings. An earlier attempt of the same run lost 67 of its 160 runs because the extracted netlist was rewritten under it, and it is not recorded.

The high and low passives move the extracted R2 far less than the schematic's. Magic names each extracted resistor by its width (`sky130_fd_pr__res_xhigh_po_1p41` for R2), and the kit models these through `sky130_fd_pr__res_xhigh_po__base`, whose corner shift is an offset in ohms set by `sky130_fd_pr__res_high_po__var_mult`. For a 1.41 x 6.52 um segment that is about 2.5 %, where the schematic's `sky130_fd_pr__res_xhigh_po` moves its sheet by 15 % with `sky130_fd_pr__res_xhigh_po__var_mult`. At 27 C the extracted swing is 388.5 mV at high and 369.7 mV at low passives, against 445.2 mV and 329.1 mV on the schematic. The extracted run therefore does not cover the sheet's spread, and the schematic run still bounds the transimpedance, the swing and the supply current over the passives. Both models give the body tc1 = -1.47e-3, and from -40 to 85 C at high passives the swing falls by about 16 % in both runs (430 to 359.9 mV extracted, 493.6 to 411.3 mV on the schematic).

In the extracted run the highest DC point is fs_m40_rchigh, with a 430 mV swing and A1's output at 1.41 V, and the supply current is highest at fs_85_rclow (1.147 mA). On the schematic the highest DC point was also fs_m40_rchigh, with a 494 mV swing and A1's output at 1.48 V, close to ss_m40_rchigh among the corners (1.46 V). The supply current is highest at the hot low-sheet crossings, where the core's current is greatest.

## Binding rows

| Row | Limit | Worst, extracted, fd0314d | Crossing | Worst, schematic, 8299186 | Crossing |
|---|---|---|---|---|---|
| transimpedance | 15 to 25 kOhm | 17.09 | fs_85_rclow | 15.2 | fs_85_rclow |
| bandwidth | at least 5 MHz | 7.663 | fs_m40_rchigh | 6.74 | fs_m40_rchigh |
| settling | at most 300 ns | 147 | fs_m40_rchigh | 161.5 | fs_m40_rchigh |
| noise | at most 2.5 pA/rtHz | 1.85 | fs_85_rclow | 1.89 | fs_85_rclow |
| supply_current | at most 1.5 mA | 1.147 | fs_85_rclow | 1.303 | fs_85_rclow |
| phase_margin | at least 50 deg | 68.56 | sf_m40_rclow | 68.3 | sf_27_rclow |

## DC figures of the extracted run

Supply current in mA at zero and full-scale input, V_Q, swing and A1's output at full scale in mV, from the run on the extracted netlist at commit fd0314d.

| Corner | idd | vout | swing | a1_out |
|---|---|---|---|---|
| tt_m40_rchigh | 0.6045 / 0.6074 | 187.4 | 430 | 1372 |
| tt_m40_rclow | 0.6389 / 0.6421 | 187.5 | 410 | 1350 |
| tt_27_rchigh | 0.8309 / 0.8319 | 226.3 | 388.5 | 1329 |
| tt_27_rclow | 0.8801 / 0.8813 | 225.8 | 369.7 | 1309 |
| tt_85_rchigh | 1.063 / 1.061 | 263.9 | 359.9 | 1312 |
| tt_85_rclow | 1.128 / 1.126 | 262.6 | 341.9 | 1291 |
| ss_m40_rclow | 0.6332 / 0.6371 | 187.9 | 410 | 1376 |
| ss_27_rchigh | 0.8229 / 0.8245 | 226.9 | 388.5 | 1357 |
| ss_27_rclow | 0.8716 / 0.8734 | 226.3 | 369.7 | 1336 |
| ss_85_rchigh | 1.052 / 1.05 | 264.4 | 359.9 | 1339 |
| ff_m40_rclow | 0.6449 / 0.6465 | 187 | 410 | 1324 |
| ff_27_rchigh | 0.8396 / 0.8391 | 225.7 | 388.5 | 1302 |
| ff_27_rclow | 0.8892 / 0.8889 | 225.2 | 369.6 | 1282 |
| ff_85_rchigh | 1.075 / 1.072 | 263.3 | 359.9 | 1284 |
| sf_m40 | 0.6112 / 0.6173 | 184.1 | 420 | 1320 |
| sf_m40_rchigh | 0.5948 / 0.6009 | 184.1 | 430.1 | 1331 |
| sf_m40_rclow | 0.6285 / 0.6347 | 184.1 | 410 | 1309 |
| sf_27 | 0.8398 / 0.8443 | 221.9 | 379.1 | 1276 |
| sf_27_rchigh | 0.8166 / 0.8209 | 222.2 | 388.5 | 1287 |
| sf_27_rclow | 0.8644 / 0.8689 | 221.5 | 369.7 | 1266 |
| sf_85 | 1.073 / 1.075 | 258.1 | 350.9 | 1256 |
| sf_85_rchigh | 1.043 / 1.045 | 258.8 | 359.9 | 1267 |
| sf_85_rclow | 1.105 / 1.108 | 257.4 | 341.9 | 1246 |
| fs_m40 | 0.6309 / 0.6302 | 190.9 | 420 | 1402 |
| fs_m40_rchigh | 0.6137 / 0.613 | 190.9 | 430 | 1413 |
| fs_m40_rclow | 0.6489 / 0.6484 | 190.9 | 410 | 1391 |
| fs_27 | 0.8685 / 0.8658 | 230.2 | 379.1 | 1362 |
| fs_27_rchigh | 0.844 / 0.8412 | 230.4 | 388.5 | 1373 |
| fs_27_rclow | 0.8945 / 0.8919 | 230 | 369.6 | 1352 |
| fs_85 | 1.113 / 1.107 | 268 | 350.9 | 1346 |
| fs_85_rchigh | 1.08 / 1.075 | 268.4 | 359.9 | 1356 |
| fs_85_rclow | 1.147 / 1.142 | 267.4 | 341.8 | 1336 |

## DC figures of the schematic run

The same figures from the older run on the schematic of commit 8299186.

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
