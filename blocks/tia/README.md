# Shunt-feedback TIA

The TIA follows the current-to-voltage converter of Danilov and Polonnikov, "Structural Methods for Increasing the Speed of Operational Amplifiers", in its form with a local feedback capacitor. A1 is a two-stage Miller amplifier with a PMOS input pair. Its inverting input is IN and its other input sits on a reference near 0.2 V, made by a bias current that does not follow VDD in a resistor to VSS. Cfb runs from A1's output Y to IN, an NMOS source follower drives OUT, and R2 closes the loop from FB to IN. The sensor current is drawn out of IN, so OUT rises from the quiescent voltage V_Q by I R2.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.8 V. At -40 C the block does not start from a supply ramp to 1.62 V, nor from a slow ramp to 1.71 V at ss. |
| VSS | supply | ground and substrate |
| IN | input | sensor current, with C0 from IN to VSS |
| OUT | output | source follower output |
| FB | input | far end of R2, tied to OUT by the user |

## Circuit

| Part | Devices | Cell of `make tia` |
|---|---|---|
| bias core | nfet_01v8 mirror 1:1:2 of 20/0.5 um units (diode NB, start-up sense, feed of the signal bias), an nfet_01v8 of 160/0.5 um with res_xhigh_po 1.41/4 um in its source, and a pfet_01v8 1:1 mirror of 4/2 um units | `nbias`, `nmult`, `rbias`, `pcore` |
| start-up | pfet_01v8 0.42/20 um pulling SU up, nfet_01v8 1/0.5 um from PB to NB with its gate on SU, neither with dummies | `supull`, `sukick` |
| reference | pfet_01v8 32/2 um with its gate on PF, the core's PB filtered by four res_xhigh_po 0.35/13 um segments and 4 x 25 x 25 um of cap_mim_m3_1 to VDD; res_xhigh_po 2.85/3 um and 2 x 15 x 15 um of cap_mim_m3_1 from REF to VSS | `psource`, `rfilt`, `cfilt`, `rref`, `cref` |
| signal bias | pfet_01v8 mirror 1:6:18:1 of 20/0.5 um units (diode PB2, tail, second-stage load, sink feed) | `pbias` |
| input pair | pfet_01v8, 400/0.5 um a side in 8 fingers, common centroid, n-well on TAIL | `inpair` |
| first-stage load | nfet_01v8 1:1 mirror, 12/1.5 um a side | `nload` |
| second stage | nfet_01v8 96/0.5 um in 24 fingers, load 360/0.5 um from `pbias` | `nstage2` |
| Miller capacitor | cap_mim_m3_1, 17 x 17 um, top plate on Y | `ccomp` |
| Cfb | cap_mim_m3_1, 6 units of 8.615 x 8.615 um, top plate on Y | `cfb` |
| follower | nfet_01v8 200/0.5 um in 16 fingers, sink 48/1 um from a 1:3 mirror fed by `pbias` | `nfollow`, `fsink` |
| R2 | res_xhigh_po, two strings of four 1.41/6.52 um segments, 19.35 kOhm at tt and 27 C | `r2` |

The bias core is a beta multiplier whose nfets run in weak inversion. The 160/0.5 um device is eight times the diode, so the core current is I0 = n kT/q ln 8 / R_b, about 12 uA at tt and 27 C. It does not follow VDD to first order, rises in proportion to absolute temperature and falls with sheet resistance. The core's pfets run in strong inversion, so that the reference source, which mirrors them eight times, has a small transconductance and adds little noise.

The reference is 8 I0 in 2.3 kOhm. Both I0 and V_REF scale with kT/q times the ratio of two res_xhigh_po, so V_REF does not move with the sheet resistance. It rises with temperature, from 181 mV at -40 C to 256 mV at 85 C, where the follower's Vgs falls, which keeps A1's output at full scale within 1.22 to 1.46 V at every corner (DC budget below). The capacitor on REF keeps the input pair's kickback off the reference during a step.

The reference source takes its gate from PB through an RC filter of about 0.3 MOhm and 5 pF, because the weak-inversion core makes shot-like noise that the 8x mirror carries into REF. In a scratch run of an earlier version of the core without the filter (weak-inversion pfets at 6 uA, combined library, tt_27, not kept), the amplifier's share of the input noise read 7.8 pA/rtHz. The filter capacitor goes to VDD, so that the source's Vsg holds against supply ripple above the filter's corner. Its time constant sets the power-up time, which the startup bench measures.

The signal bias line PB2 is a separate pfet diode fed by the core's nfet mirror. On one line with the core, the 0.4 V step on Y coupled through the second-stage load's gate-drain capacitance into the reference source, and a scratch run of an earlier version with one line settled in about 500 ns at C0 = 20 pF and ss_85. The input pair's n-well is tied to TAIL, which removes its body effect from the supply path. With the well on VDD the PSRR row read 30.2 dB at sf_m40_rchigh in a signoff run on that schematic, and with the well on TAIL it reads 41.1 dB at ss_85_rclow in signoff's run on the schematic of commit 8299186.

A self-biased core also has a state with no current. While the core is dead, the long pfet pulls SU high and the start-up nfet pulls PB down and NB up. Once the core is live, its sense output pulls SU to VSS and turns the start-up device off. When cold at a low supply, the start-up nfet, once on, holds PB and NB together and the core stays dead, so start-up is held at 1.8 V only. The planted fault `startup_removed` (`tests/cases/faults/startup_removed.patch`, entered in `signoff/tia.toml`) removes the start-up device and must fail the startup row.

A1's second stage and Miller capacitor are sized for the local loop that A1 forms with Cfb (see Local loop and headroom). The first-stage load is 12/1.5 um a side, against 8/1 um on the first schematic, because its 1/f noise dominates A1's share at 1 MHz. Its two devices give 0.60 and 0.58 pA/rtHz at tt_27, against 0.86 and 0.83 pA/rtHz on the first schematic (per-device contributions of `.noise` at 1 MHz, rerun once with the combined library on the schematic of commit 8299186), at the price of about 4 deg of local phase margin at C0 = 2 pF in a scratch comparison at tt_27.

Every MOS device sits in the guard ring of its own cell, so the single devices are drawn by `olaprim mos`. Dummy fingers and segments of the cells are in the schematic too, with the dummies of the single devices on their source nets (RS for `nmult`, OUT for `nfollow`). The start-up devices are matched to nothing and carry no dummies.

`tia.sch` was typed out by `draw_schematic.py` from the design netlist and then opened and saved in xschem, which leaves it unchanged; a test holds the two to each other. `tia.spice` is xschem's export (`make tia-schematic`), and signoff's rebuilt check holds the committed copy to a fresh export.

## Layout

`layout.py` places the cells that `make tia` draws and routes them into `build/tia.gds`, with VDD, VSS, IN, OUT and FB labelled on met3 in the top cell. The MOS and resistor cells stand in one column, right-aligned at x = 44.8 um, and the four MIM arrays stand in a second column beyond a routing channel. Each net has one vertical met3 trunk in the channel. Every met2 bus of a cell runs straight on into the channel and drops onto its trunk through via2, and each guard ring is taken out at its lower corner on the channel side through a via and a met2 stub. The arrays reach the channel on met4, the top plate from its bus on the channel side and the bottom plate from its lower tab, which is carried on met3 below the top plate's bus. No routing crosses an array, and a test holds the top cell's met3 and met4 out of every array's outline.

| Height (um) | Cell column | Beyond the channel |
|---|---|---|
| 242 to 259 | `pbias` | |
| 227 to 240 | `fsink` | |
| 207 to 225 | `nfollow` | |
| 196 to 205 | `nstage2` | `ccomp` (198 to 218) |
| 185 to 194 | `nload` | |
| 169 to 183 | `r2` | `cfb` (171 to 192) |
| 110 to 167 | `inpair` | |
| 97 to 108 | `rref` | `cref` (90 to 108) |
| 88 to 95 | `psource` | |
| 65 to 86 | `rfilt` | |
| 52 to 63 | `nbias` | `cfilt` (18 to 72) |
| 42 to 50 | `pcore` | |
| 30 to 40 | `nmult` | |
| 16 to 28 | `rbias` | |
| 8 to 14 | `sukick` | |
| 0 to 6 | `supull` | |

The channel runs from x = 46.3 um to 64.3 um, with these tracks from the cell column outwards: VDD and VSS (2 um wide), then PB2, TAIL, NS, OUT, FB and PB, NB, RS and DA, SU and X1, PF and Y, a second VSS trunk, REF and IN (0.5 um wide). Nets that share a track do not overlap in height. VDD, VSS, OUT and FB run on to the top edge, where their ports are labelled, and IN is labelled on its own trunk.

The input node is kept small and quiet. R2's IN bus at the bottom of `r2`, the pair's gate bus at the top of `inpair` and the bottom plate of `cfb` lie within 5 um of height, so the IN trunk is 4.9 um long. It has the track next to the arrays, with REF and the second VSS trunk beside it, and FB is five tracks away. Y and X1 join the second stage, the load, the follower and the two arrays beside them, and their trunks are 65.7 um and 39.3 um long.

The block's bounding box is 118.6 x 262.9 um, 31,173 um2, which is signoff's area figure, against 50,000 um2 of the stretch row. Much of the box to the right of the channel is empty, because the arrays sit beside the cells that they serve.

### Parasitics

`signoff/tia.toml` extracts the TIA with `parasitics = "c"`, the default, so wiring capacitance is kept and wiring resistance is not. The nodes that set the response (IN, Y, X1 and the high side of R2) have impedances of kOhm and more, while the longest signal trunk (TAIL, 146 um of 0.5 um met3, about 290 squares) has some 14 Ohm at the kit's 0.047 Ohm/sq. The supply current of about 1.2 mA crosses at most 263 um of 2 um met3 trunk, about 6 Ohm. A trial with `parasitics = "rc"` (a copy of `signoff/tia.toml` changed in that key alone, `signoff sim` at tt_27 on commit 0ad5582, whose schematic and layout are those of commit ec6394b below) gave an extracted netlist of 21,213 resistors, 9,505 of them above 1 MOhm on VSS, VDD, TAIL and PF, which no drawn metal path has. Magic's extraction rules give the wells and the substrate a sheet resistance (950 kOhm/sq for nwell, 4.4 MOhm/sq for pwell), which may account for them, but this was not traced. Against the same runs with "c" it moved the transimpedance from 19.351 to 19.411 kOhm, the bandwidth from 10.45 to 10.63 MHz, V_Q from 219.98 to 222.17 mV, settling at 10 pF from 106.05 to 107.94 ns and the phase margin from 71.86 to 71.77 deg, and it doubled `gain_drop` from 1.46 to 2.89 dB. Its tran bench took 1111 s at that one corner. The "c" extraction is kept, because those large resistors make the "rc" netlist's DC figures doubtful, and the `gain_drop` difference was not traced further.

`study/parasitics.py` estimates the wiring capacitance of IN, Y and X1 and the coupling from FB to IN from the drawn geometry and sets it beside the extracted netlist. It takes every net's shapes from a KLayout connectivity run of `build/tia.gds` and applies the unit capacitances of the extraction rules in the kit's Magic technology file (area and perimeter to the substrate, overlap and fringe between two nets' conductors with no third layer between them, and sidewall coupling within 2 um), without Magic's shielding corrections. `tests/cases/test_parasitics.py` holds the two within a factor of 1.5 either way and the coupling below 30 fF, and checks the model against hand values for two parallel wires and a plate over a wire. The run of `make tia-pex` on commit 0ad5582 gave:

| Figure | Estimate (fF) | Extracted (fF) | Extracted / estimate |
|---|---|---|---|
| total on IN | 68.4 | 89.4 | 1.31 |
| total on Y | 141.7 | 163.1 | 1.15 |
| total on X1 | 102.9 | 114.3 | 1.11 |
| FB to IN | 4.0 | 3.9 | 0.99 |

Of the 89 fF on IN, 27 fF lies across Cfb (the array's met4 over its own bottom plate, so it adds 3% to Cfb), 18 fF goes to TAIL and 15 fF to DA inside the pair, and 19 fF to VSS. Most of the 3.9 fF from FB to IN lies inside `r2`, whose A and B buses run side by side below the segments, 0.3 um apart (about 2.2 fF by the sidewall rule alone).

## Rows after extraction

The whole run `signoff run signoff/tia.toml` on commit ec6394b ended `SIGNOFF PASS`, with the TIA clean in the KLayout deck and Magic's full rules, LVS matching 68 devices and 5 ports, and every row simulated on the extracted netlist at every corner. The schematic's figures are from `signoff sim signoff/tia.toml BENCH --schematic` of every bench at every corner, on commit 334d664 for ac, noise, loop, dc, psrr and startup and on commit ec6394b for tran (the two commits differ only in this file).

| Row | Limit | Extracted, worst | Corner | Schematic, worst | Corner |
|---|---|---|---|---|---|
| transimpedance | 15 to 25 kOhm | 19.329 | ff_85 | 19.329 | ff_85 |
| bandwidth | at least 5 MHz | 7.445 | ff_m40_rchigh | 7.633 | ss_m40_rchigh |
| settling | at most 300 ns | 150.7 | ff_m40_rchigh | 142.8 | ss_m40_rchigh |
| noise | at most 2.5 pA/rtHz | 1.753 | ff_85_rclow | 1.745 | ff_85_rclow |
| supply_current | at most 1.5 mA | 1.197 | ff_85_rclow | 1.190 | ff_85_rclow |
| phase_margin | at least 50 deg | 69.10 | ss_85_rclow | 68.92 | ss_85_rclow |
| settling_c0_range | at most 300 ns | 190.8 | sf_m40_rchigh, 2 pF | 190.2 | sf_m40_rchigh, 20 pF |
| overshoot_c0_range | at most 15% | 11.18 | ss_85_rclow, 20 pF | 11.15 | ss_85_rclow, 20 pF |
| gain_drop | at most 6 dB | 3.814 | ss_85_rclow | 3.941 | ss_85_rclow |
| startup | at most 10 us | 7.526 | ss_m40_rchigh | 7.364 | sf_m40_rchigh |
| transimpedance_passives (stretch) | 15 to 25 kOhm | 16.436 | ff_85_rclow | 16.436 | ff_85_rclow |
| psrr (stretch) | at least 30 dB | 36.79 | ss_m40_rchigh | 41.10 | ss_85_rclow |
| overshoot_c0_20p (stretch) | at most 15% | 11.18 | ss_85_rclow | 11.15 | ss_85_rclow |
| area (stretch) | at most 50,000 um2 | 31,173 | bounding box | | |
| offset_sigma (stretch) | none | 7.74 mV | tt_27, 30 samples | 6.78 mV | tt_27, 30 samples |

Every binding row and every project row is met after extraction. The wiring slows the loop a little (bandwidth down 2.5%, settling up 5.5% at the worst corners). PSRR falls by 4.3 dB, and the extracted netlist holds 50 fF from VDD to Y and 15 fF from VDD to TAIL, but which capacitor costs the PSRR was not studied. The offset sigma rises from 6.78 to 7.74 mV, which was not studied either. The planted fault `startup_removed` removes the start-up device from the layout as well as the schematic, and the same run shows it caught by the startup row.

## Planted faults

Each fault is a patch under `tests/cases/faults/`, entered as a `[[fault]]` of `signoff/tia.toml`, which signoff applies to a copy of the project before `make tia`. A fault that changes the circuit changes the schematic and the layout alike, so that it is caught by a measured miss and not by LVS. The figures are from the whole signoff run made on the tree of commit a970cf7, which caught all seven.

| Entry | What the patch does | Must fail | Caught with |
|---|---|---|---|
| `cfb_one_unit_pm` | Cfb cut from six units to one | `spec:phase_margin` | 2.76 deg at ss_85_rclow, 8.47 deg at best |
| `cfb_one_unit_settling` | the same patch | `spec:settling` | 2000 ns (the 2 us window, never settled) at ss_85_rclow, 1292 ns at best; with the 0.5 us window, 500 ns at all 14 corners in the whole run of commit 67f17a5 |
| `r2_segment_open` | the link between R6 and R7 cut, so one of the two strings is open | `spec:transimpedance` | 38.69 kOhm at ss_27, 38.65 kOhm at best |
| `pair_gates_swapped` | the gates of `inpair` swapped in the layout only | `lvs` | DA and X1 wired differently |
| `guard_spacing_cut` | `nfollow` placed with its ring's tap 0.2 um from that of `nstage2` | `drc` | difftap.3 (0.27 um) in the KLayout deck and diff/tap.3 in Magic |
| `guard_ring_removed` | the tap of the follower's ring removed with its contacts | `olaprim tapring build/tia.gds` | the follower's diffusion outside every ring, status 1 |
| `startup_removed` | the start-up device removed | `spec:startup` | 20 us (the window) at every corner |

The opened string doubles R2, and 38.69 kOhm is close to twice the product's 19.33 kOhm. With one unit of Cfb the phase margin is below 9 deg and settling misses at every corner, where an estimate with a one-pole A1 had expected the settling miss at the slow corners only.

## Benches

| Bench | Figures | Conditions |
|---|---|---|
| `ac` | `zt_100k` (kOhm), `bw_3db` (MHz) | small-signal current into IN |
| `tran` | `settle_0p1` (ns) and `overshoot` (%) of each edge | istep pulse, 0.5 us windows (`study/tran_window.md`); a window length is printed when the output never settles |
| `noise` | `in_1meg` (pA/rtHz), with `in_amplifier` and `in_r2` | `.noise` referred to the input source; 4kT/R2 at the corner's temperature added, with R2 the 100 kHz transimpedance of the same run |
| `loop` | `pm` (deg), `f_cross` (MHz), `dc_gain` (dB), `gain_drop` (dB) | Tian probe between OUT and FB, double injection; `gain_drop` is the 1 kHz loop gain at zero input less that with 0.5 V over the 100 kHz transimpedance drawn out of IN |
| `dc` | `idd` at zero and full-scale input (mA), `vout` (mV, once), `swing` (mV), `a1_out` (mV) | operating points at 0 and istep |
| `psrr` | `psrr_1meg` (dB) | the inverse of the supply-to-output gain at 1 MHz |
| `startup` | `t_start` (us) for a 1 us and a 1 ms ramp, `idd_live` (mA) | VDD ramped from 0 V with every node at 0 V; time from the end of the ramp until the supply current last crosses 90% of the operating point's, floored at zero, or the 20 us window when it never does |

Every bench uses `{vdd}`, `{c0}`, `{cl}` and `{istep}` from the corner, and none reads a device by name, so each runs on the extracted netlist as on the schematic. The project's rows of `signoff/tia.toml` hold the tran bench's overshoot at the corner's own C0 of 10 pF and run the bench at C0 = 2, 5 and 20 pF too, where a weak local loop rings first, and hold `gain_drop` to 6 dB, which separates a saturated output stage from one in triode where a floor on the loop gain does not. The startup bench takes no nodeset and a coarse time step of at most 0.2 us. `tests/cases/test_bench_figures.py` holds `gain_drop`, `t_start` and `overshoot` against stand-in cells solved by hand.

## Local loop and headroom

A1 and Cfb form a loop inside the R2 loop, which the extracted netlist cannot probe. `study/local_loop.py` breaks it on the schematic at Y, with the Cfb units and the follower's gate on the far side, and reads its phase margin by double injection at the corner's C0 and at 2 pF. The split cell carries every wiring capacitor of the extracted netlist between two nets that the schematic has, each between the same two nets, with those on Y kept on the driver side. Capacitors on the nets that the schematic does not name (the inner nodes of R2 and of the reference filter) are left out. The study also prints Vds - Vdsat of every device of A1, the follower and its sink at zero input and at 0.5 V over the 100 kHz transimpedance drawn out of IN. `tests/cases/test_local_loop.py` runs it at every corner of `signoff/tia.toml` with signoff's model library and holds the phase margin to 45 deg and every device to 50 mV. `study/local_loop.md` records a run.

The second stage carries 360 uA, three times the tail current, and the Miller capacitor is 17 x 17 um. In the run recorded in `study/local_loop.md` (commit fd0314d, with the capacitances of the extracted netlist of that commit's layout) the worst local phase margin is 49.1 deg at ss_85_rclow with C0 = 2 pF. The same study with the earlier estimates (100 fF on Y and on X1, 50 fF from FB to IN and 300 fF on TAIL) gave 47.0 deg there, against 13 deg (7 deg with those estimates) on the first schematic. The extracted netlist holds 163 fF on Y, 114 fF on X1, 282 fF on TAIL and 3.9 fF from FB to IN, and 11 fF on the unnamed nets was left out. The least headroom is 100 mV on the follower's sink at ff_m40 and zero input, and 123 mV on the second-stage load at ss_85_rclow and full scale.

## Own runs

`make tia-tempco` is the own run that stands in for two gaps of signoff's library. It extracts the TIA and runs the ac, loop, tran, dc and noise benches on the extracted netlist with the kit's libs.tech/ngspice models, in which res_xhigh_po keeps its temperature coefficient, at all thirteen corners and holds every binding row to its limit. A second run puts a plain resistor of equal value in place of every res_xhigh_po, so that R2 and the bias and reference resistors make their thermal noise, and holds the noise bench without its added term to 2.5 pA/rtHz. Both runs load only the corner's own files of nfet_01v8 and pfet_01v8, the non-FET parameters and the r+c files, which took about 3 s to load where the whole library took about 28 s (one operating point of the TIA at tt, timed once on this machine with the design netlist that became commit a5ceaa6). A test holds that library's operating point to the whole library's.

Magic names each extracted res_xhigh_po by its width (`sky130_fd_pr__res_xhigh_po_1p41`), and in the libs.tech/ngspice library these names go to a base model that ignores the passive corners. A 1.41/6.52 um segment reads 10.75 kOhm there at ss_m40_rchigh, against 12.34 kOhm for the generic device (one operating point each, run once with the corner library of the own run). The own runs therefore read a copy of the netlist in which every res_xhigh_po is the generic device with its width, and `tests/cases/test_tempco.py` holds that rewriting.

On the extracted netlist of commit 334d664 the first run met every row. Its worst figures were 17.88 kOhm at ff_85, 6.63 MHz at ss_m40_rchigh, 172.0 ns at ss_m40_rchigh, 1.82 pA/rtHz at ff_85_rclow, 1.293 mA at ff_85_rclow and 69.0 deg at ss_85_rclow. On the schematic of commit 8299186 the same run gave 6.77 MHz, 164.1 ns and 1.81 pA/rtHz, with equal transimpedance, supply current and phase margin to the digits shown. The supply current is 0.10 mA above signoff's figure at the same corner, because the core's res_xhigh_po loses resistance when hot. The plain-resistor run gave 2.02 pA/rtHz at ff_85_rclow on both netlists, where the reference resistor, the filter resistor and the core resistor add their thermal noise to R2's.

## Crossings

`study/crossings.py` runs the benches once, outside CI, at the 32 crossings of process, temperature and passives that the specification's corners leave out, on the extracted netlist with the models of the own run, and `study/crossings.md` records the run. On the extracted netlist of commit ec6394b every binding row was met at all of them, as on the schematic of commit 8299186. The worst figures were 15.2 kOhm and 1.303 mA at fs_85_rclow, 6.60 MHz and 169.5 ns at fs_m40_rchigh, 1.90 pA/rtHz at fs_85_rclow and 68.5 deg at sf_27_rclow. The crossing sf_m40_rchigh once stopped the operating point of the first schematic, so the benches start from a nodeset of every bias, reference and amplifier node and `signoff/tia.toml` lists sf_m40_rchigh as a fourteenth corner. The nodeset is one file, `benches/nodeset.spice`, which the benches include as `$ROOT/blocks/tia/benches/nodeset.spice`. signoff reads `$ROOT` as the project's root, and the own runs of `make tia-tempco` write the root in its place.

## DC budget

The figures below are from `make tia-tempco` on the extracted netlist of commit 334d664 (libs.tech/ngspice models, `build/tempco/dc_table.md`). They equal those of the same run on the schematic of commit 8299186 to the digits shown, because the wiring capacitance does not move an operating point. V_Q is `vout` at zero input, the swing is the output step at the 20 uA full-scale input, and A1 out is A1's output at full scale. The headroom of every device is in `study/local_loop.md`.

| Corner | Idd at 0 / full scale (mA) | V_Q (mV) | Swing (mV) | A1 out (mV) |
|---|---|---|---|---|
| tt_27 | 0.848 / 0.849 | 219.7 | 387.2 | 1321 |
| tt_m40 | 0.615 / 0.618 | 182.2 | 429.3 | 1365 |
| tt_85 | 1.089 / 1.087 | 255.5 | 357.7 | 1300 |
| ss_m40 | 0.610 / 0.613 | 182.6 | 429.3 | 1391 |
| ss_27 | 0.840 / 0.841 | 220.3 | 387.2 | 1348 |
| ss_85 | 1.077 / 1.076 | 255.9 | 357.7 | 1328 |
| ff_m40 | 0.621 / 0.622 | 181.7 | 429.2 | 1339 |
| ff_27 | 0.857 / 0.856 | 219.2 | 387.1 | 1294 |
| ff_85 | 1.101 / 1.098 | 254.9 | 357.6 | 1272 |
| ss_m40_rchigh | 0.528 / 0.531 | 181.3 | 493.7 | 1462 |
| ss_85_rclow | 1.263 / 1.263 | 256.0 | 304.0 | 1271 |
| ff_m40_rchigh | 0.538 / 0.539 | 180.4 | 493.6 | 1409 |
| ff_85_rclow | 1.293 / 1.292 | 255.7 | 304.0 | 1217 |

The highest point is ss_m40_rchigh, where R2 is highest: a 494 mV swing puts A1's output at 1.46 V. V_Q follows the reference from 180 mV cold to 256 mV hot, and the swing falls as it rises, so A1's output at full scale stays between 1.22 and 1.46 V.

## Operating range

`study/operating_range.py` runs once, outside CI, on the extracted netlist with the models of the own run and with decks of its own, and `study/operating_range.md` records the run. The run recorded there started on 2026-12-24 at 17:19 UTC on commit 6bb3ef6 and took 6.8 min with four jobs. Its netlist was extracted from the layout of that commit (sha256 f59023c905ba, the netlist of the crossings run), and of the files that the study reads only `signoff/tia.toml` differed from the commit, in rows and not in corners.

| Quantity | Range | Condition | Corners tried |
|---|---|---|---|
| C0 | 1 to 20 pF | settling to 0.1% within 300 ns and overshoot within 15% after a 20 uA step, each edge | tt_27, ff_m40_rchigh, sf_m40_rchigh and ss_85_rclow at 1, 2, 5, 10 and 20 pF, and all fourteen corners at 1 and 20 pF |
| current drawn out of IN | 0 to 31.8 uA | OUT within 1% of the line through V_Q at the small-signal transimpedance | all fourteen, least at ss_m40_rchigh |

Within the C0 range the longest settling is 217.0 ns (ss_m40_rchigh at 1 pF) and the greatest overshoot is 11.37% (ss_85_rclow at 20 pF). Above it the overshoot passes 15% first, near 24 pF at ss_85_rclow, which reads 16.04% at 25 pF. The settling passes 300 ns near 29 pF at ff_m40_rchigh and sf_m40_rchigh. At tt_27, 30 pF gives 15.43% overshoot, and at 47 pF the two edges settle in 370.9 and 376.5 ns. The range ends at twice the design's C0, where the paper's allowed range ends too. C0 below 1 pF was not tried.

The 1% point falls where OUT reaches 0.96 to 1.06 V at every corner, so the linear input range is what is left of OUT's swing above V_Q over R2. It is least at ss_m40_rchigh, where R2 is 24.7 kOhm, and 41.2 uA at tt_27, against the full-scale 20 uA. A current pushed into IN drives OUT towards VSS and stays within 1% of the line until OUT is within about 15 mV of VSS (7.0 uA at sf_m40_rchigh).

The study also runs the supplies of the stretch rows `gain_drop_supply` and `supply_current_high`, 1.62 and 1.98 V, at every corner. These are stretch rows, not the specification's supply range, which is 1.8 V. Each point starts from the benches' nodeset, which finds the live state, as signoff's `gain_drop_supply` row does too. At -40 C the block does not start from a supply ramp to 1.62 V (Ports), so the 1.62 V figures at -40 C are operating points that a supply ramp does not reach. At 1.98 V, `gain_drop` is at most 1.45 dB (ss_85_rclow) and the supply current at most 1.370 mA (ff_85_rclow), against 1.5 mA. At 1.62 V, `gain_drop` exceeds 6 dB at 8 of the 14 corners, most at ss_85 (19.62 dB) and ss_85_rclow (17.98 dB), and least at ss_m40 (6.83 dB). The cause is headroom at the top of A1. The row's full scale of 0.5 V over the transimpedance puts Y at 1.39 to 1.47 V at 1.62 V (1.40 to 1.51 V at 1.8 V), which leaves the second-stage load at the edge of saturation or in triode. Its Vds less Vdsat at full scale is -16 to 53 mV at the corners that miss and 63 mV or more at those that meet. The hot corners miss most, because Y sits higher there, following V_Q, and the load carries more current, since the bias rises with absolute temperature. Signoff's whole run of commit 6bb3ef6, with its combined library, printed 21.83 dB at ss_85_rclow and 9 of 28 values over 6 dB, among them ff_27 at 1.62 V (7.59 dB), which reads 5.53 dB in this run. Its supply current at 1.98 V was 1.2695 mA at ff_85_rclow, 0.10 mA below this run's for the reason given under Own runs.

## Views

| View | Made by | Committed |
|---|---|---|
| xschem symbol | drawn, `blocks/tia/tia.sym` | yes |
| LEF abstract | `make tia-views`: `python -m olaprimkit.lef build/tia.gds -o build/views/tia.lef --power VDD --ground VSS --input IN,FB --output OUT` | `views/tia.lef`, copied from the build by `make tia-lef`; signoff holds it to the fresh one (`[[rebuilt]]`) and to the layout (its lef check) |
| Verilog-A model | `views/tia.va`, compiled by `openvaf` in `make tia-views` to `build/views/tia.osdi` | the source only |
| datasheet | `make datasheet` after a whole signoff run, from `build/signoff/tia/spec/table.md` and `values.csv` | `views/tia-datasheet.md` and its three plots in `views/tia-datasheet/`; `make test` ends with `make datasheet-check` |

### LEF abstract

The abstract has the five ports as pins on met3, where the layout labels them: VDD, VSS, OUT and FB at the top edge, and IN inside the outline at (63.76, 166.89) to (64.26, 168.89) um, beside the input pair and Cfb, where the layout keeps IN short. IN's own met3 wire above and below the pin is an obstruction like any other drawn met3, so a router reaches IN on met3 through the corridor at the pin's height, which is free from the pin to the right edge of the block, or with a via from met4, which is free over the pin. li1, met1 and met2 are obstructed over the whole outline, because the devices and buses fill them and they pass under the MIM bottom plates. met3 and met4 are obstructed where the layout draws them, less each pin and its spacing, so a router may cross the block on those two layers between the drawn shapes, and met5 is obstructed over each MIM capacitor. The abstract is 118.56 x 262.93 um, the bounding box of `build/tia.gds`. `tests/cases/test_lef.py` holds the pins, the obstructions and the refusals of the writer.

### Behavioural model

`views/tia.va` is the paper's structure in small signal: an integrator A1 of DC gain `a0` and unity-gain frequency `f1` on IN against the quiescent voltage `vq`, the local capacitor `cfb` from its output to IN, a follower of output resistance `rout` to OUT, and `r2` from FB to IN with its thermal noise. A white current noise `in_amp` on IN stands for the amplifier, and `idd` flows from VDD to VSS. With the user's C0 on IN and load on OUT, the model has the two loop poles of the block.

`python -m olaprimkit.model --run build/signoff/tia` reads one whole signoff run at tt_27 and solves `r2`, `f1`, `cfb`, `a0` and `rout` so that the model gives the run's 100 kHz transimpedance, loop crossover, phase margin and 1 kHz loop gain (with the loop bench's probe in the R2 loop) and the closed-loop output impedance at 1 MHz; `vq`, `in_amp` and `idd` are the run's quiescent output, amplifier noise and supply current. The file names its run and the figures it was fitted to, and `tests/cases/test_model.py` holds its defaults to a fit of those figures.

| Parameter | Value | Meaning |
|---|---|---|
| `r2` | 19356.4 Ohm | feedback resistor |
| `f1` | 229.42 MHz | unity-gain frequency of A1 |
| `cfb` | 1.117 pF | local feedback capacitor |
| `a0` | 4177 | DC gain of A1 |
| `rout` | 540.2 Ohm | output resistance of the follower |
| `vq` | 0.2199 V | quiescent output |
| `in_amp` | 1.283 pA/rtHz | amplifier's input current noise, white |
| `idd` | 0.848 mA | supply current |

To use it in ngspice, compile it (`openvaf views/tia.va -o tia.osdi`), load it with `osdi tia.osdi` in `.spiceinit`, and instance it as a device: `.model tia_model tia` and `Ntia VDD VSS IN OUT FB tia_model`.

The model was run beside the extracted netlist at tt_27 (C0 = 10 pF, CL = 2 pF) by `tests/cases/test_tia_model.py`, which runs signoff's own simulation of each bench on the extracted netlist. With the parameters of the whole signoff run written on 2026-12-24 at 14:52 UTC, whose inputs are those of commit 5a7d643:

| Figure | Model | Extracted | Difference | Test holds |
|---|---|---|---|---|
| transimpedance at 100 kHz | 19.351 kOhm | 19.351 kOhm | 0.0% | 10% |
| -3 dB bandwidth | 9.794 MHz | 10.450 MHz | -6.3% | 10% |
| settling to 0.1%, rising edge | 109.6 ns | 103.7 ns | +5.6% | 20% |
| settling to 0.1%, falling edge | 109.6 ns | 106.1 ns | +3.3% | 20% |
| input current noise at 1 MHz | 1.581 pA/rtHz | 1.582 pA/rtHz | 0.0% | 20% |
| output impedance at 1 MHz | 75.70 Ohm | 75.70 Ohm | 0.0% | fitted |

The model's noise figure is its own `.noise` total, which holds R2's thermal noise, and the extracted one adds 4kT/R2 to the netlist's, as the noise bench does. The fit uses C0 = 10 pF only. `study/model_c0.py` runs the model's tran bench at the other capacitances of the specification and sets it beside the same run's figures of the extracted netlist; it was run once, outside CI, with the run above:

| C0 | Settling, model (ns) | Settling, extracted, rising / falling (ns) | Overshoot, model (%) | Overshoot, extracted (%) |
|---|---|---|---|---|
| 2 pF | 139.6 | 142.2 / 144.6 | 0.00 | 0.00 |
| 5 pF | 123.7 | 130.7 / 133.0 | 0.00 | 0.00 |
| 10 pF | 109.6 | 103.7 / 106.1 | 0.28 | 0.00 |
| 20 pF | 178.4 | 155.4 / 157.3 | 7.18 | 7.45 |

The model is linear. It has no output swing, slew or start-up, no dependence on supply or temperature except R2's noise, no 1/f noise, no offset and no corners, and its supply current does not follow the signal. It is meant for the system around the block, at tt_27 and for C0 of 2 to 20 pF, where its settling was within 15% of the extracted netlist's in the run above.

### Datasheet

`python -m olaprimkit.datasheet write` (`make datasheet`) fills `blocks/tia/datasheet.md` from a whole signoff run: every row of `signoff/tia.toml` with its condition, limit, worst figure and corner as signoff's `spec/table.md` prints them, the stretch rows apart, the area of the layout and the run's commit and date. It refuses a run whose inputs (benches, netlists, GDS) differ from the working tree, so the commit named is the run's. The plots rerun signoff's own decks of the run (`spec/ac` and `spec/tran`) with a `wrdata` added, at tt_27 and at the worst corners of the transimpedance, bandwidth and settling rows, and the layout picture is drawn by KLayout with the kit's layer colours. `python -m olaprimkit.datasheet compare` (`make datasheet-check`) holds each worst figure of the committed datasheet within 1% of a fresh run's, and its corner to the fresh one, or to a corner whose figure is within 0.1% of the fresh worst; it exits 1 on a difference and 2 on a missing or garbled input. `tests/cases/test_datasheet.py` runs both on a stand-in run whose plots are checked against hand values. The template's Operating range section and its paragraph on what signoff's model library leaves out are copied as they stand, with the own runs that they name, and the compare reads only the row tables.
