# olaprimkit

olaprimkit is a kit of SKY130 analog layout primitives (current mirrors, differential pairs, single MOS devices, res_xhigh_po resistor arrays and cap_mim_m3_1 capacitor arrays), drawn with `klayout.db` on the kit's own devices and rules, and a low-noise shunt-feedback transimpedance amplifier (TIA) built from them. Every generator call returns the layout, a SPICE subcircuit and the pin list from one description of the cell, so LVS holds layout and netlist to each other. Only the sky130A models and rule decks under `$PDK_ROOT` are used; the sky130A KLayout PCell library is not needed.

## Getting started

The machine needs the tools of the Tools table on its PATH, signoff included, and `PDK_ROOT` set to a PDK root that holds sky130A. Two commands then build and check a fresh clone:

    make tia
    make test

`make tia` installs the package and its Python packages into `build/venv` and builds every cell of the TIA, the further sizes of the generators and the TIA itself. Each cell is written as `build/CELL.gds` with its netlist `build/CELL.spice` and its pin list `build/CELL.pins` (for example `build/inpair.gds`). The TIA's layout is `build/tia.gds`, its netlist is the committed `blocks/tia/tia.spice`, and xschem's fresh export of the schematic is `build/tia_xschem.spice`.

`make csa` builds the cells of the charge-sensitive amplifier and xschem's export of its schematic (`build/csa_xschem.spice`); the block is held on its schematic until its layout is drawn (see `blocks/csa/README.md`).

`make test` builds the views of `make tia-views` and the CSA, and then runs pytest, the tap-ring check, the own runs of `make tia-tempco` and `make csa-tempco`, the whole signoff runs of `signoff/tia.toml` and `signoff/csa.toml` and the datasheet check, in that order. The CSA's run ends in SIGNOFF OPEN while its rows stand in `signoff/pending`. The signoff run's output ends with its verdict line (see Tools), followed by each bench's run count and simulation time. pytest prints its 15 slowest tests, every step prints the time it took, and `make test` ends by printing the open items of `signoff/pending`.

On a fresh clone of commit 8ab70d5 with an empty HOME, `make tia` took 25 s and `make test`, which builds first, took 452 s on 8 cores (the CI run of 17:52 UTC on 2026-12-24). Restricted to two cores by `taskset -c 0,1`, a fresh clone of commit 67f17a5, which differs from it only in the datasheet's run line and one table row of `blocks/tia/README.md`, took 33 s and 749 s (the CI run of 17:33 UTC).

## Tools

| Tool | Version | Used for |
|---|---|---|
| Python | 3.11 | the package and its tests (klayout and pytest come from PyPI) |
| xschem | 3.4 | TIA schematic and symbol |
| ngspice | 45 | benches |
| Magic | 8.3 | DRC, extraction |
| netgen | 1.5 | LVS |
| KLayout | 0.30 | DRC deck |
| OpenVAF | OpenVAF-reloaded | compiles the TIA's Verilog-A model for ngspice |
| matplotlib | 3.7 or later, from PyPI | the datasheet's plots |
| signoff | 1.6 | the project's sign-off |

`signoff` is the project's sign-off command. A cell or block is signed off only when the last line of `signoff run signoff/tia.toml` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and `SIGNOFF PARTIAL` means that some checks were left out; neither is a sign-off.

## Commands

    make tia       # builds every cell of the TIA, the TIA's layout build/tia.gds and the schematic's netlist
    make tia-pex   # extracts the TIA and prints every bench at tt_27 on the extracted netlist beside the schematic
    make tapring   # the tap-ring check on every cell with a MOS device and on the TIA
    make tia-views # the schematic's netlist, the LEF abstract build/views/tia.lef and the compiled model build/views/tia.osdi
    make datasheet # after a whole signoff run, writes views/tia-datasheet.md and its plots from the run
    make test      # installs the package, builds, runs pytest, the tap-ring check, the own runs and signoff, and prints signoff/pending

`make tia-lef` copies the fresh LEF to the committed `views/tia.lef`, and `make datasheet-check`, the last step of `make test`, holds the committed datasheet to the run that `make test` has just made (see Views). Both datasheet commands read `build/signoff/tia`, which `signoff run` empties when it starts, with `--only` too, so run them after a whole signoff run and before any other. `make tia-schematic` copies xschem's fresh export of `blocks/tia/tia.sch` to the committed `blocks/tia/tia.spice`, and `make tia-tempco` makes the own runs of the TIA's benches on the extracted netlist that stand in for two gaps of signoff's models (see `blocks/tia/README.md`). `make tia-pex` judges nothing. It runs `signoff extract` and `signoff sim` of every bench at tt_27, with and without `--schematic`, and then the parasitics study of `blocks/tia/study/parasitics.py`.

`make tia` writes every cell of the TIA (the Makefile holds their commands) and further sizes of the generators, all listed as cells of `signoff/tia.toml`, so that the whole signoff run signs them off. Four of the TIA's cells:

    olaprim mirror --dev nfet_01v8 --w 5 --l 0.5 --ratio 1:1:2 --fingers 4 --dummies 1 -o build/nbias.gds
    olaprim pair --dev pfet_01v8 --style common-centroid --w 50 --l 0.5 --fingers 8 --guard ntap -o build/inpair.gds
    olaprim resarray --dev res_xhigh_po --segments 8 --dummies 2 --strings 2 -o build/r2.gds
    olaprim caparray --dev cap_mim_m3_1 --units 6 -o build/cfb.gds

The examples `olaprim resarray --dev res_xhigh_po --segments 8 --dummies 2` (one string) and `olaprim caparray --dev cap_mim_m3_1 --units 6` with default sizes are built as `resarray_example` and `caparray_example`.

## Primitives

| Command | API | Ports |
|---|---|---|
| `olaprim mirror [--dev D] [--w W] [--l L] [--ratio 1:N[:M...]] [--dummies K] [--fingers F] [--guard G] -o F.gds` | `olaprimkit.mirror()` | IN, OUT (OUT1..OUTn for more terms), S, B |
| `olaprim pair [--dev D] [--style common-centroid\|interdigitated] [--w W] [--l L] [--fingers N] [--dummies K] [--guard ntap\|ptap] -o F.gds` | `olaprimkit.pair()` | GA, GB, DA, DB, S, B |
| `olaprim resarray [--dev res_xhigh_po] [--segments N] [--dummies K] [--strings S] [--w W] [--l L] -o F.gds` | `olaprimkit.resarray()` | A, B, SUB |
| `olaprim caparray [--dev cap_mim_m3_1] [--units N] [--w W] [--l L] -o F.gds` | `olaprimkit.caparray()` | TOP, BOT |
| `olaprim mos [--dev D] [--w W] [--l L] [--fingers N] [--dummies K] [--guard ntap\|ptap] -o F.gds` | `olaprimkit.mos()` | D, G, S, B |

Each command writes `F.gds`, `F.spice` (one `.subckt` named after the GDS top cell, which is the file's stem) and `F.pins` (one pin a line: name, layer, box in um). The API calls take the same parameters, with lengths as numbers in um, a ratio as a tuple such as `(1, 4)` and the cell's name as `name`. They have the command's defaults and return a `Cell` with `layout`, `top`, `spice` and `pins`, and `Cell.write("F.gds")` writes the three files. `olaprim COMMAND -h` lists the options with their defaults.

| Option | Default | Allowed |
|---|---|---|
| `--dev` | nfet_01v8 (mirror), pfet_01v8 (pair) | nfet_01v8, pfet_01v8 |
| `--style` | common-centroid (pair only) | common-centroid, interdigitated |
| `--w` | 2 (mirror), 5 (pair) | width of one finger, 0.42 to 100 um on the 5 nm grid |
| `--l` | 1 (mirror), 0.5 (pair) | 0.15 to 20 um on the 5 nm grid |
| `--ratio` | 1:1 | two or more terms, each 1 to 64; the first is the diode-connected reference |
| `--fingers` | 2 a unit (mirror), 8 a device (pair) | mirror: even, 2 to 200 a unit, and at most 200 in the whole row, counted as the sum of the ratio terms times the fingers a unit without the dummies (`--ratio 1:1 --fingers 200`, `--ratio 33:3 --fingers 6` and `--ratio 1:64:1:64 --fingers 8` are refused); pair: 1 to 100 a device, even for common-centroid and at least 3 for interdigitated |
| `--dummies` | 1 | 0 to 8 dummy fingers at each end of the row |
| `--guard` | ptap for nfet_01v8, ntap for pfet_01v8 | only the type that suits the device |

Lengths are in um; a number with an engineering suffix is read in metres, so `--w 2` and `--w 2u` are the same.

A mirror unit is `--fingers` fingers that share their drains. The reference is one unit and each output N units, placed symmetrically about the centre of one row (1:4 is O O R O O, 1:2:4 is O2 O1 O2 R O2 O1 O2). A pair places N fingers of each device in one row. A common-centroid pair puts both centroids on the row's centre (ABBA units for N a multiple of 4, and single drain fingers at the row ends otherwise); an interdigitated pair alternates the devices. Dummy fingers are tied to the net of the row's end region (the source, or the end drain where the row starts on a drain) and appear in the netlist.

Every cell is one diffusion row in a closed guard ring whose tap, li and met1 each form one polygon with a hole; a pfet cell sits in one n-well with its ntap ring. Sources and drains are taken on met1 strips to horizontal met2 buses that run out to the ring's outer edge, where they are labelled. The gates of each device are joined by a poly strap with li over its contacts. B is labelled on the ring's met1.

A MOS device is one nfet_01v8 or pfet_01v8 of N fingers in a row that starts on a source. An even finger count has sources at both ends of the row, and an odd count ends on a drain at the right. The K dummy fingers at each end are tied to the net of that end, and the netlist lists them as `XDUMS` (drain, gate and source on S) and `XDUMD` (on D) beside the device line `XM`, which gives W as the finger width times N and nf as N. The gate strap runs above the row and is taken to the G bus on a met1 stub over a source column, which also serves a device of one or two fingers.

| MOS device option | Default | Allowed |
|---|---|---|
| `--dev` | nfet_01v8 | nfet_01v8, pfet_01v8 |
| `--w` | 2 | width of one finger, 0.42 to 100 um on the 5 nm grid |
| `--l` | 0.5 | 0.15 to 20 um on the 5 nm grid |
| `--fingers` | 2 | 1 to 200 |
| `--dummies` | 1 | 0 to 8 dummy fingers at each end of the row |
| `--guard` | ptap for nfet_01v8, ntap for pfet_01v8 | only the type that suits the device |

A resistor array is one row of N straight res_xhigh_po segments between K dummy segments at each end, in a ptap ring that is the substrate terminal SUB. The segments form S parallel strings of N/S segments in series, linked head to head on met1, and A and B are met2 buses. Dummies have both heads tied to the ring. The default body length of 6.52 um gives 9.675 kOhm a segment at tt (sheet 2000 Ohm/sq on the model's effective length and width, and two heads of 188.2 Ohm um / (weff + 1.41 um)), so that `--segments 8 --strings 2` is R2 = 19.35 kOhm.

| Resistor array option | Default | Allowed |
|---|---|---|
| `--dev` | res_xhigh_po | res_xhigh_po |
| `--segments` | 8 | 1 to 200 |
| `--dummies` | 2 | 0 to 8 dummy segments at each end of the row |
| `--strings` | 1 | a divisor of `--segments` |
| `--w` | 1.41 | one of the kit's widths, 0.35, 0.69, 1.41, 2.85 or 5.73 um |
| `--l` | 6.52 | body length of a segment, 0.55 to 100 um on the 5 nm grid |

A capacitor array places N equal cap_mim_m3_1 units in a grid as near square as the count allows (6 units are 2 rows of 3). The units share one met3 plate, which is BOT. Their met4 top plates are bridged to each other and, at both ends of every row, to a vertical met4 TOP bus. From 8 units on, a ring of dummy units surrounds the grid, each with its top plate tied to BOT, and the dummies are listed in the netlist.

| Capacitor array option | Default | Allowed |
|---|---|---|
| `--dev` | cap_mim_m3_1 | cap_mim_m3_1 |
| `--units` | 6 | 1 to 100 |
| `--w` | 8.615, the square unit of 155 fF | unit width, 2 to 30 um on the 5 nm grid |
| `--l` | 8.615 | unit length, 2 to 30 um on the 5 nm grid |

Bad input is refused before anything is written. The command prints one line that names the option and its allowed range and exits with status 2, and the API raises `olaprimkit.params.ParameterError`, a `ValueError` whose message starts with the parameter's name. Both refuse an unknown device, a size outside the tables, a ratio such as 1:0, an odd finger count for a common-centroid pair, fewer than 3 fingers a device for an interdigitated pair (its gate straps would have no free column for their connection), a guard ring that does not suit the device, a value that is not a number of the right kind, a cell name that is not a letter followed by letters, digits or _, and a row whose middle lies more than 14 um from the outer edge of its ring (the 15 um latch-up reach of rule LU.2 less a 1 um margin). The command also refuses an empty ratio term (`1:4:`) and an output folder that does not exist. An output that cannot be written (`-o /proc/y.gds`, an existing folder given as `-o`, or an existing folder in the place of `F.spice`) is refused with one line and status 2, and nothing is written, because the three files are written aside and moved into place only when all three are complete. `Cell.write()` into a missing or unwritable folder raises a ValueError naming the path.

## Checking a cell

`olaprim check F.gds` writes the signoff configuration `build/check/check_CELL.toml` for the GDS's top cell and the `F.spice` beside it, runs `signoff run build/check/check_CELL.toml --only drc,lvs,pex`, prints signoff's output and returns its status. It judges nothing itself. Its last line is `SIGNOFF PARTIAL` with status 0 when the cell passed DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction; that is a designer's check while drawing and not a sign-off. A failing check ends `SIGNOFF FAIL` with status 1. A missing or unreadable GDS, or a missing netlist, is refused with status 2, and a machine without `signoff` gives status 1.

## Tap-ring check

`olaprim tapring F.gds` (API `olaprimkit.check_taprings("F.gds")`) requires every MOS diffusion of the layout to lie inside a closed guard ring of its own, of the type that suits it: a ptap ring for an nfet and an ntap ring for a pfet, with the ring's tap in the pfet's n-well. A ring is a tap polygon with a hole, and it counts for a diffusion only when it is the innermost ring around it and encloses no other ring, so a ring around a whole block cannot stand in for a primitive whose own ring is missing. A ring is closed when its tap, li and met1, each taken over the ring's tap, form one polygon with a hole around its diffusions. Gaps in the tap of up to 0.1 um are bridged when the rings are found, so that such a gap is reported as an open ring, and a wider one leaves the diffusion outside every ring. The type of a diffusion and of a ring is that of the implant (nsdm or psdm) over most of it, and a ring whose tap lies under neither suits no device.

The command prints one line a ring, then one line for each diffusion outside every ring, and ends with a verdict line. The last lines on the TIA with the planted fault `guard_ring_removed`, which removes the tap of the follower's ring:

    ptap ring (29.555, 226.925) to (44.635, 239.985) um: 1 nfet diffusion, closed: ok
    ntap ring (0.180, 242.290) to (44.580, 258.750) um: 1 pfet diffusion, closed: ok
    nfet diffusion (29.310, 209.295) to (43.640, 221.795) um: outside every ring: FAIL
    tapring build/tia.gds: FAIL, 1 of 12 MOS diffusions not inside a closed ring of their own

| Status | Meaning |
|---|---|
| 0 | every MOS diffusion lies in a closed ring of its own |
| 1 | a diffusion is outside every ring, in an open ring, in a ring that encloses other rings or in a ring of the wrong type, or the layout holds no MOS diffusion |
| 2 | the file is missing, is no readable layout, or has no top cell or more than one; one line on stderr, and the API raises a ValueError naming `gds` |

A ring around no MOS diffusion (a resistor array's, or one around a whole block) is printed and never fails the check. `make tapring`, part of `make test`, runs the check on every cell of the Makefile that holds a MOS device and on the TIA. The resistor and capacitor arrays hold none, so the check would fail them by its own rule, and they are left out.

## Sizing

`olaprim size tia --c0 C0 --r2 R2 --f1 F1 [--fp1 FP1] [--delta D] [--r1 R1]` sizes the TIA by equations (1) and (4) to (8) of Danilov and Polonnikov, "Structural Methods for Increasing the Speed of Operational Amplifiers", and `olaprimkit.sizing.size_tia()` returns the same figures. F1 is the unity-gain frequency of A1 and FP1 its second pole. Without `--fp1` the pole is assumed at 8 f_co, the Eq. (7) limit, and the output says so; below that limit Eq. (8) applies and Cfb R2 = 8 / w_p1. D is the settling band, as a fraction or a percentage (default 0.1%). With `--r1` the figures of the ordinary amplifier without Cfb are printed too. When C0 lies outside the allowed range that the table prints, one more line says so and names the bound that it breaks. Without `--fp1`, C0 lies exactly on the lower bound.

| Figure | From |
|---|---|
| Cfb | Eq. (4), or Eq. (8) below the Eq. (7) limit |
| f_co | Eq. (5), or w_p1 / 8 |
| k1 | w_p / w_co with w_p = w1 Cfb / (Cfb + C0); 4 is critical damping |
| settling, single pole | Eq. (6), ln(1/delta) / w_co |
| settling, two poles | the last exit of a(t) of Eq. (1) from the band 1 +- delta |
| -3 dB bandwidth | of the closed loop w_co w_p / (s^2 + w_p s + w_co w_p) |
| allowed C0 | Cfb (2 w1 / w_p1 - 1) to 2 C0 |

For the specification's C0 = 10 pF and R2 = 20 kOhm with f1 = 400 MHz the command prints (run at commit ad38c7c, and held by `tests/cases/test_size_cli.py`) Cfb = 0.933 pF, f_co = 8.53 MHz, tau_0.1% = 129 ns by Eq. (6) and 86.1 ns by Eq. (1) at k1 = 4, and an 11 MHz bandwidth. Values take the suffixes f, p, n, u, m (1e-3), k, M and meg (1e6) and G. A garbled, zero or negative value, or a band outside 0 to 1, is refused with one line and exit status 2.

## Views

A product team takes the TIA as four views, described in `blocks/tia/README.md` (Views).

| View | File | Made by |
|---|---|---|
| xschem symbol | `blocks/tia/tia.sym` | drawn |
| LEF abstract | `views/tia.lef` | `make tia-views` (`python -m olaprimkit.lef`) from `build/tia.gds`, then `make tia-lef`; signoff holds the committed copy to the fresh one and to the layout |
| Verilog-A model | `views/tia.va` | fitted by `python -m olaprimkit.model` to one whole signoff run, which the file names; `make tia-views` compiles it with OpenVAF |
| datasheet | `views/tia-datasheet.md`, plots in `views/tia-datasheet/` | `make datasheet` (`python -m olaprimkit.datasheet write`) after a whole signoff run; `make test` compares it with its own run |

A design change that moves a figure by more than 1% or moves a worst corner fails `make test` until `make datasheet` is run and its output committed with the change.

## Repository

| Folder | Contents |
|---|---|
| `src/olaprimkit/` | `cli.py`, `tech.py` (layers and rule values), `cell.py`, `params.py` (the generators' parameter checks), `units.py`, `sizing.py`, `check.py`, `tapring.py` (the tap-ring check), `tempco.py` (the own libs.tech/ngspice runs), `pex.py` (the figures of `make tia-pex`), `lef.py` (the LEF abstract), `model.py` (the fit of the Verilog-A model), `datasheet.py` (the datasheet and its check), `benchtime.py` (each bench's run count and time in a whole signoff run), `devices/` (MOS rows, taps and rings, vias), `primitives/` (one file a primitive) |
| `blocks/tia/` | the TIA's xschem schematic and symbol, the netlist exported from them, `layout.py` (the floorplan and routing of `build/tia.gds`), `benches/`, `datasheet.md` (the datasheet's template), and `study/` (the local loop and headroom and the parasitics, which tests run, and the crossings, the model over C0, the tran window and the operating range, run once outside CI) |
| `blocks/csa/` | the charge-sensitive amplifier's xschem schematic (typed out by `draw_schematic.py`) and symbol, the netlist exported from them, and `benches/` with the operating-point loop and the nodeset that every bench includes |
| `views/` | the LEF abstract, the Verilog-A model and the datasheet with its plots |
| `signoff/` | `tia.toml` and `csa.toml`, the locked `tia.limits.toml`, `csa.limits.toml` and `tia_cg.limits.toml`, and `pending`, the list of what is not met or not built |
| `tests/cases/` | tests and the inputs the project writes itself |
| `doc/` | `design_review.rst`, the table of every design review finding with its severity, its fix and the test or run that covers it, and the cases behind the findings |
| `build/` | every generated file; ignored by git |
