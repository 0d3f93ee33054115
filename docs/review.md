# Review table

Each finding of the design review of the architecture is listed with the test or run that covers it today, or with the issue that will cover it. A finding whose part is not built yet keeps its row in `signoff/pending` until that issue lands.

| Finding | Covered by | State |
|---|---|---|
| R1. R2 makes no thermal noise in any simulation | the noise bench adds 4kT/R2 at the corner's temperature, held against a plain resistor's `.noise` by `tests/cases/test_tia_benches.py::test_added_noise_term_matches_a_plain_resistor`; `make tia-tempco` also runs the noise bench with every res_xhigh_po as a plain resistor (`tests/cases/test_tempco.py::test_plain_netlist_replaces_every_resistor`); `tests/cases/test_xhigh_po_gaps.py` shows the gap on a res_xhigh_po divider | stand-ins built; the gap stands as `open:tool:xhigh_po_noise` |
| R2. R2 has no temperature coefficient in signoff's simulations | R2 is centred at 19.35 kOhm (`tests/cases/test_passives_extracted.py` on the extracted array); `make tia-tempco` runs the ac, loop, tran, dc and noise benches with the libs.tech/ngspice library at all thirteen corners, held to the same limits, and its test holds the kit's resistor alone at -40 and 85 C against the hand value (`tests/cases/test_tempco.py`); `tests/cases/test_xhigh_po_gaps.py` shows the gap with both kit libraries | stand-in built, on the extracted netlist; the gap stands as `open:tool:xhigh_po_tempco` |
| R3. A1 leaves saturation at the top of the step at ss and -40 C | `blocks/tia/study/local_loop.py` prints Vds - Vdsat of every device of A1, the follower and its sink at zero input and at 0.5 V over the transimpedance, held to 50 mV at every corner by `tests/cases/test_local_loop.py`; on the extracted netlist the row `gain_drop` holds the loop-gain drop at that input to 6 dB; the DC budget table of `blocks/tia/README.md` comes from `make tia-tempco` | covered; `gain_drop` met after extraction (3.81 dB at worst in the whole run of commit ec6394b) |
| R4. The open-items list could hide a regression and never empty | `.ci/run` runs `signoff run signoff/tia.toml` whole; `signoff/pending` keeps only rows under which something fails (signoff refuses a row under which nothing fails), so the dropped `tia:drc:*`, `tia:lvs:*` and `tia:pex:*` rows make a later DRC, LVS or extraction miss fail CI | covered by the CI run |
| R5. `olaprim check` could return success on a failing cell | `tests/cases/test_check.py`: the configuration is named `check_CELL`, which no pending row matches; `r2` and `inpair` end `SIGNOFF PARTIAL` with status 0, a copy of R2 with a cut met1 link ends with a failing LVS and status 1, and a machine without signoff gives status 1; the README says that PARTIAL is not a sign-off | covered |
| R6. `make tia-views` and `signoff run` each needed the other first | `make tia-views` (the schematic's netlist, the LEF abstract and the compiled model) is a prerequisite of `make signoff`, and `make datasheet-check` runs after it as the last step of `make test`; signoff's `[[rebuilt]]` entry holds `views/tia.lef` to the fresh one, `tests/cases/test_tia_model.py` runs the compiled model beside the extracted netlist, and `tests/cases/test_datasheet.py` holds the datasheet's writer and check | covered by the CI run |
| R7. `olaprim size` could not give the allowed C0 range | `--fp1` (default 8 f_co, printed as assumed) and `tests/cases/test_sizing.py::test_second_pole_either_side_of_eq7`; the range is printed by `olaprim size tia` and held in `test_specification_values` and `test_specification_table` | covered |
| R8. Bad input that the refusal list let through | `tests/cases/test_refusals.py`: three fingers a device refused and six accepted for common-centroid (`--fingers` counts per device), ntap around an nfet and ptap around a pfet refused; `tests/cases/test_units.py`: 400M and 400meg are both 4e8 and 1m is 1e-3; `tests/cases/test_size_cli.py`: `--f1 400M`, `400meg` and `400MEG` give the same Cfb, `400m` does not, and garbled, zero and negative values are refused | covered |
| R9. Two planted faults could be missed for reasons outside the fault | `olaprim tapring` counts a ring only when it encloses no other ring, held by `tests/cases/test_tapring.py::test_removed_ring_inside_an_outer_ring_fails` with the removed ring in either place; every MOS device of the TIA sits in its own cell's ring; R2 is two strings of four segments (`tests/cases/test_resarray.py::test_r2_netlist`); the tran bench prints its 2 us window when the output never settles (`blocks/tia/benches/tran.sp`); the `[[fault]]` entries `guard_ring_removed`, `r2_segment_open` and `cfb_one_unit_settling` of `signoff/tia.toml` (see `doc/design_review.rst`) | covered; all three caught in the whole run made on the tree of commit a970cf7 |
| R10. The CI budget did not hold on two cores | the CI time on 8 cores and with `taskset -c 0,1`, reported in the closing note of every issue that adds runs | reported |
| S1, S2, P1. The local A1-Cfb loop had 13 deg of phase margin, and layout parasitics broke settling | second stage and Miller capacitor resized; `tests/cases/test_local_loop.py` holds the loop broken at Y with the extracted wiring capacitance to 45 deg at C0 = 10 and 2 pF at every corner; rows `settling_c0_range` and `overshoot_c0_range` of `signoff/tia.toml` on the extracted netlist (see `doc/design_review.rst`) | covered; both rows met after extraction in the whole run of commit ec6394b |
| S3. PSRR of 15 dB from a reference and bias that follow VDD | weak-inversion beta multiplier and a reference of its current in 2.3 kOhm; the PSRR stretch row reads 41.1 dB at worst in signoff's run on the schematic of commit 8299186 | met; 36.8 dB after extraction in the whole run of commit ec6394b |
| S4, P3, P4. The follower's sink in triode, and headroom read by device names | sink resized; no bench reads a device; `gain_drop` row and the schematic study's 50 mV test | covered on the schematic |
| P2. The start-up figure passed a dead reference | `startup` bench and row, start-up device in the core, planted fault `startup_removed` caught by the startup row in signoff's run; `tests/cases/test_bench_figures.py` holds the figure against stand-ins | covered; 7.53 us after extraction in the whole run of commit ec6394b |
| P5. The reference resistor's noise was invisible | the own plain-resistor run, held to 2.5 pA/rtHz; the reference source's gate is filtered from the core | covered by `make tia-tempco` |

## Package review

A later review used the package as a new user would and ran a mutation draw over `src/olaprimkit/` with the test suite as the judge. Its findings and the tests that now cover them:

| Finding | Covered by |
|---|---|
| U1. The API drew cells that the command refused | the checks sit beside each generator (`src/olaprimkit/params.py`) and every refusal case of `tests/cases/test_refusals.py`, which holds those of all four primitives, runs through the API as well as the command; the command's defaults are read from the generators (`tests/cases/test_outputs.py::test_command_defaults_are_the_generators`) |
| U2. The sign of T0 was untested | `tests/cases/test_size_cli.py::test_t0_is_printed_positive` and `test_sizing.py::test_t0_of_the_paper_example` (150 ns) |
| U3. A failing worker of the libs.tech run crashed the run | `tests/cases/test_tempco.py::test_a_failing_worker_reports_its_corner`, for a simulation error and for a simulator that cannot be started |
| U4. The LU.2 limit could move by 1 nm, and its message said 15 um | `tests/cases/test_refusals.py`: a row exactly 14 um from its ring is drawn and one 1 nm further is refused, on either axis; the message names 14 um |
| U5. The grid tolerance of a length was untested | `tests/cases/test_refusals.py`: half the tolerance past the minimum, the maximum and a grid point is taken, twice the tolerance is refused |
| U6. A second pole of 0.5 Hz could be refused | `tests/cases/test_sizing.py::test_second_pole_of_half_a_hertz_is_taken`, which also holds the -3 dB bandwidth to f_co there (it printed 0 MHz before) |
| U7. `tap_row` had no caller | removed |
| U8. The content of the libs.tech run's corner library was untested | `tests/cases/test_tempco.py::test_corner_library_holds_the_corner_and_nothing_else`, at each process |
| U9. A C0 outside the printed range went unsaid | `tests/cases/test_size_cli.py`: C0 on the lower bound, just past it and just inside it, and just past and just inside the upper bound |
| U10. An empty ratio term was called out of range | `tests/cases/test_refusals.py::test_empty_ratio_term_is_named` |
| U11. An interdigitated pair of one or two fingers a device stopped `olaprim pair` with a traceback (found by a sweep of generator calls while this table was written) | refused as bad input, with the cases in `tests/cases/test_refusals.py` and three fingers accepted |
