Design review cases
===================

Every finding of the design reviews of the TIA and of the package is a row of the table below, with its severity, its fix and the test or run that covers it. Rows R1 to R10, S1 to S4 and P1 to P5 are the findings of the design review of the architecture. Rows U1 to U11 come from a later review that used the package as a new user would and ran a mutation draw over ``src/olaprimkit/`` with the test suite as the judge, rows U12 to U17 from the review of issue 18, rows N1 to N5 and F1 from the third round of the design review, for the CSA, rows C1 to C8 from its fourth round, on the CSA's first schematic, and row T1 from issue 36. A finding whose part is not built yet keeps its row in ``signoff/pending`` until that issue lands.

Severity is judged from what the finding could let through. A wrong sign-off or a missed fault is high, and a wrong refusal, a crash on bad input or a gap in the documents is medium or low.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 24 8 32 36

   * - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1. R2 makes no thermal noise in any simulation.
     - high
     - The noise bench adds 4kT/R2 at the corner's temperature, and ``make tia-tempco`` also runs the noise bench with every res_xhigh_po as a plain resistor. The stand-ins are built, and the gap itself stands as ``open:tool:xhigh_po_noise``. See `Reference divider noise`_.
     - ``tests/cases/test_tia_benches.py::test_added_noise_term_matches_a_plain_resistor`` holds the added term against a plain resistor's ``.noise``. ``tests/cases/test_tempco.py::test_plain_netlist_replaces_every_resistor`` holds the plain netlist, and ``tests/cases/test_xhigh_po_gaps.py`` shows the gap on a res_xhigh_po divider.
   * - R2. R2 has no temperature coefficient in signoff's simulations.
     - high
     - R2 is centred at 19.35 kOhm. On the extracted netlist ``make tia-tempco`` runs the ac, loop, tran, dc and noise benches with the libs.tech/ngspice library at all thirteen corners, held to the same limits. The stand-in is built, and the gap stands as ``open:tool:xhigh_po_tempco``. See `Bias current and DC budget without the temperature coefficient`_.
     - ``tests/cases/test_passives_extracted.py`` holds R2 on the extracted array. ``tests/cases/test_tempco.py`` holds the kit's resistor alone at -40 and 85 C against the hand value, and ``tests/cases/test_xhigh_po_gaps.py`` shows the gap with both kit libraries.
   * - R3. A1 leaves saturation at the top of the step at ss and -40 C.
     - high
     - ``blocks/tia/study/local_loop.py`` prints Vds - Vdsat of every device of A1, the follower and its sink at zero input and at 0.5 V over the transimpedance. On the extracted netlist the row ``gain_drop`` holds the loop-gain drop at that input to 6 dB. The DC budget table of ``blocks/tia/README.md`` comes from ``make tia-tempco``.
     - ``tests/cases/test_local_loop.py`` holds the study to 50 mV at every corner. ``gain_drop`` is met after extraction, 3.81 dB at worst in the whole run of commit ec6394b.
   * - R4. The open-items list could hide a regression and never empty.
     - high
     - The CI script ``.ci/run`` runs ``signoff run signoff/tia.toml`` whole. ``signoff/pending`` keeps only rows under which something fails, because signoff refuses a row under which nothing fails. The ``tia:drc:*``, ``tia:lvs:*`` and ``tia:pex:*`` rows are dropped, so a later DRC, LVS or extraction miss fails CI.
     - The CI run.
   * - R5. ``olaprim check`` could return success on a failing cell.
     - high
     - The configuration is named ``check_CELL``, which no pending row matches. The README says that ``SIGNOFF PARTIAL`` is not a sign-off.
     - ``tests/cases/test_check.py``. ``r2`` and ``inpair`` end ``SIGNOFF PARTIAL`` with status 0, a copy of R2 with a cut met1 link ends with a failing LVS and status 1, and a machine without signoff gives status 1.
   * - R6. ``make tia-views`` and ``signoff run`` each needed the other first.
     - medium
     - ``make tia-views`` (the schematic's netlist, the LEF abstract and the compiled model) is a prerequisite of ``make signoff``, and ``make datasheet-check`` runs after it as the last step of ``make test``. Signoff's ``[[rebuilt]]`` entry holds ``views/tia.lef`` to the fresh one.
     - The CI run. ``tests/cases/test_tia_model.py`` runs the compiled model beside the extracted netlist, and ``tests/cases/test_datasheet.py`` holds the datasheet's writer and check.
   * - R7. ``olaprim size`` could not give the allowed C0 range.
     - medium
     - ``--fp1`` sets the second pole (default 8 f_co, printed as assumed), and ``olaprim size tia`` prints the range.
     - ``tests/cases/test_sizing.py::test_second_pole_either_side_of_eq7``. The range is held in ``test_sizing.py::test_specification_values`` and ``test_size_cli.py::test_specification_table``.
   * - R8. Bad input that the refusal list let through.
     - medium
     - ``--fingers`` counts per device. For common-centroid three fingers a device are refused and six accepted, and ntap around an nfet and ptap around a pfet are refused. 400M and 400meg are both read as 4e8 and 1m as 1e-3. Garbled, zero and negative sizing values are refused.
     - ``tests/cases/test_refusals.py`` holds the finger counts and guard rings, and ``tests/cases/test_units.py`` the suffixes. ``tests/cases/test_size_cli.py`` shows that ``--f1 400M``, ``400meg`` and ``400MEG`` give the same Cfb and ``400m`` does not, and holds the refusals of garbled, zero and negative values.
   * - R9. Two planted faults could be missed for reasons outside the fault.
     - high
     - ``olaprim tapring`` counts a ring only when it encloses no other ring, and every MOS device of the TIA sits in its own cell's ring. R2 is two strings of four segments. The tran bench (``blocks/tia/benches/tran.sp``) prints its window, 500 ns since issue 18 and 2 us before, when the output never settles. See `Planted faults missed for reasons outside the fault (R9)`_.
     - ``tests/cases/test_tapring.py::test_removed_ring_inside_an_outer_ring_fails``, with the removed ring in either place, and ``tests/cases/test_resarray.py::test_r2_netlist``. The ``[[fault]]`` entries ``guard_ring_removed``, ``r2_segment_open`` and ``cfb_one_unit_settling`` of ``signoff/tia.toml`` were all three caught in the whole run made on the tree of commit a970cf7.
   * - R10. The CI budget did not hold on two cores.
     - low
     - None in the design. The CI time on 8 cores and with ``taskset -c 0,1`` is reported in the closing note of every issue that adds runs. U17 cuts the repeated runs.
     - Reported only.
   * - S1, S2, P1. The local A1-Cfb loop had 13 deg of phase margin, and layout parasitics broke settling.
     - high
     - The second stage and the Miller capacitor are resized. See `Local loop of A1 and Cfb (S1, S2, P1)`_.
     - ``tests/cases/test_local_loop.py`` holds the loop broken at Y, with the extracted wiring capacitance, to 45 deg at C0 = 10 and 2 pF at every corner. The rows ``settling_c0_range`` and ``overshoot_c0_range`` of ``signoff/tia.toml`` run on the extracted netlist, and both were met after extraction in the whole run of commit ec6394b.
   * - S3. PSRR of 15 dB from a reference and bias that follow VDD.
     - medium
     - A weak-inversion beta multiplier sets the bias, and the reference is its current in 2.3 kOhm. See `Reference and bias that follow VDD (S3)`_.
     - The PSRR stretch row, met at 41.1 dB at worst in signoff's run on the schematic of commit 8299186 and at 36.8 dB after extraction in the whole run of commit ec6394b.
   * - S4, P3, P4. The follower's sink was in triode, and headroom was read by device names.
     - high
     - The sink is resized, and no bench reads a device. See `Follower sink in triode and headroom read by device names (S4, P3, P4)`_.
     - The ``gain_drop`` row and the 50 mV test of the schematic study (``tests/cases/test_local_loop.py``). Covered on the schematic.
   * - P2. The start-up figure passed a dead reference.
     - high
     - A ``startup`` bench and row, and a start-up device in the core. See `Start-up of the self-biased reference (P2)`_.
     - The planted fault ``startup_removed`` is caught by the startup row in signoff's run, and ``tests/cases/test_bench_figures.py`` holds the figure against stand-ins. The row reads 7.53 us after extraction in the whole run of commit ec6394b.
   * - P5. The reference resistor's noise was invisible.
     - high
     - The reference source's gate is filtered from the core. See `Reference resistor noise (P5)`_.
     - The own plain-resistor run of ``make tia-tempco``, held to 2.5 pA/rtHz.
   * - U1. The API drew cells that the command refused.
     - medium
     - The checks sit beside each generator (``src/olaprimkit/params.py``), and the command's defaults are read from the generators.
     - Every refusal case of ``tests/cases/test_refusals.py``, which holds those of every primitive, runs through the API as well as the command. ``tests/cases/test_outputs.py::test_command_defaults_are_the_generators`` holds the defaults.
   * - U2. The sign of T0 was untested.
     - low
     - Tests added.
     - ``tests/cases/test_size_cli.py::test_t0_is_printed_positive`` and ``tests/cases/test_sizing.py::test_t0_of_the_paper_example`` (150 ns).
   * - U3. A failing worker of the libs.tech run crashed the run.
     - low
     - A failing worker reports its corner.
     - ``tests/cases/test_tempco.py::test_a_failing_worker_reports_its_corner``, for a simulation error and for a simulator that cannot be started.
   * - U4. The LU.2 limit could move by 1 nm, and its message said 15 um.
     - medium
     - The message names 14 um.
     - ``tests/cases/test_refusals.py``. A row exactly 14 um from its ring is drawn and one 1 nm further is refused, on either axis.
   * - U5. The grid tolerance of a length was untested.
     - low
     - Tests added.
     - ``tests/cases/test_refusals.py``. A length half the tolerance past the minimum, the maximum or a grid point is taken, and one twice the tolerance past is refused.
   * - U6. A second pole of 0.5 Hz could be refused.
     - medium
     - The pole is taken, and the -3 dB bandwidth there is f_co (0 MHz was printed before).
     - ``tests/cases/test_sizing.py::test_second_pole_of_half_a_hertz_is_taken``, which also holds the bandwidth.
   * - U7. ``tap_row`` had no caller.
     - low
     - Removed.
     - Nothing to cover.
   * - U8. The content of the libs.tech run's corner library was untested.
     - medium
     - Tests added.
     - ``tests/cases/test_tempco.py::test_corner_library_holds_the_corner_and_nothing_else``, at each process.
   * - U9. A C0 outside the printed range went unsaid.
     - medium
     - ``olaprim size tia`` prints one more line that names the bound that C0 breaks.
     - ``tests/cases/test_size_cli.py``, with C0 on the lower bound, just past it and just inside it, and just past and just inside the upper bound.
   * - U10. An empty ratio term was called out of range.
     - low
     - The command names the empty term.
     - ``tests/cases/test_refusals.py::test_empty_ratio_term_is_named``.
   * - U11. An interdigitated pair of one or two fingers a device stopped ``olaprim pair`` with a traceback. It was found by a sweep of generator calls while the review table was written.
     - medium
     - Refused as bad input.
     - The cases in ``tests/cases/test_refusals.py``, with three fingers accepted.
   * - U12. A mirror refused any row of more than 200 fingers in all (the sum of the ratio terms times the fingers a unit), although the option table allowed each value.
     - medium
     - The limit is given in the option table and in the message.
     - ``tests/cases/test_refusals.py``.
   * - U13. An unwritable output (``-o /proc/y.gds``, an existing folder as ``-o``, or an existing folder in place of ``F.spice``) gave a Python traceback and status 1, and could leave ``F.gds`` without its netlist.
     - medium
     - One line and exit status 2, with nothing written. The three files are written aside and moved into place when all three are done. ``Cell.write()`` raises a ValueError naming the path.
     - ``tests/cases/test_refusals.py``.
   * - U14. ``--w 5.003`` was refused without the allowed range.
     - low
     - The message gives the allowed range.
     - ``tests/cases/test_refusals.py``.
   * - U15. The row-to-ring refusal was raised after the whole row was drawn, and named ``w`` when the finger count was the cause.
     - low
     - The row's extent is computed first, and the refusal names the option that makes the row too long.
     - ``tests/cases/test_refusals.py``.
   * - U16. Four mutants of ``src/olaprimkit`` survived the whole pytest suite. They were a caparray via3 cross arm 130 nm short, licon.11 read as 56 (which makes the gate pitch at l = 0.5 um alternate between 780 and 785 nm), the caparray met4 cross narrowed from 1.2 to 0.8 um, and ``python -m olaprimkit.tempco --table dc`` raising a TypeError.
     - high
     - A short test for each.
     - ``tests/cases/test_caparray.py::test_unit_via3_cross_is_symmetric`` and ``test_unit_cross_width_and_via3_count`` (111 via3 cuts in the default unit), ``tests/cases/test_mos.py::test_gate_pitch_is_set_by_the_licon_rules`` and ``tests/cases/test_tempco.py::test_dc_table_from_canned_results`` with ``test_damaged_canned_result_fails_the_run``. Each failed on a copy of the package with its mutant applied. For the tempco case the draw's own line is not recorded here, so three mutants that raise a TypeError on the ``--table`` path were applied in its place.
   * - U17. The TIA took 28 minutes of CI with ``taskset -c 0,1``, against a budget of about 12 minutes a block on 2 cores.
     - low
     - Repeated runs are cut. The row ``overshoot`` of ``signoff/tia.toml`` reads the overshoot at the corner's own C0 of 10 pF from the corner's tran run, so ``overshoot_c0_range`` no longer repeats that run at 10 pF. Each level of the tran bench's input pulse is held for 0.5 us instead of 2 us, after a long run showed that OUT no longer moves at the end of the shorter window (see `Tran window`_). ``tests/cases/test_tia_model.py`` makes one ``signoff sim`` call, and so one extraction, for its three benches instead of three. ``make test`` prints the time of each step, pytest's slowest tests and each bench's run count and time.
     - CI runs on fresh clones with an empty HOME, each step timed. With ``taskset -c 0,1``, commit 6bb3ef6 took 1479 s (pytest 235 s, ``make tia-tempco`` 196 s, signoff 1008 s) and commit 67f17a5 took 749 s (pytest 170 s, ``make tia-tempco`` 107 s, signoff 434 s). The signoff run's tran bench went from 70 runs and 1155 s of simulation to 56 runs and 252 s, and the settling fault's 14 tran runs from 413 s to 126 s. On 8 cores commit 6bb3ef6 took 610 s and commit 8ab70d5 452 s.
   * - N1. The CSA's preamplifier output had no room for 150 fC when Rf returned from PRE.
     - medium
     - Cf, the feedback device and the pole-zero network return from PF, a follower Vgs below PRE, so PRE rests at 1.38 V at tt_27 and 1.44 V at ff_85 while IN moves from 0.81 to 0.94 V. See the DC budget of ``blocks/csa/README.md``.
     - The dc bench prints ``pre_rest`` and ``in_rest``, the pulse and rate benches ``pre_min``; PRE kept 1.06 V at 150 fC and 1.2 V under 50 fC trains at 100 and 200 kHz in the libs.tech runs of issue 19. The dc bench found no operating point at ss_m40, which is listed in ``signoff/pending``.
   * - N2, N4. Rf's body capacitance defeated a pole-zero network of fewer segments, and the differentiator's resistor was missing from the ENC budget.
     - high
     - The feedback is an nfet_01v8 0.5/20 um and the pole-zero network twenty equal devices at the same gate and source with twenty units of Cf, so the cancellation is a ratio of like devices in every region of the device. The ENC budget of ``blocks/csa/README.md`` lists RS with the differentiator.
     - The pulse bench's undershoot is at most 0.012% on the schematic at every corner (the run of Results in ``blocks/csa/README.md``), and the planted fault ``pz_removed`` removes the twenty devices and turns that met item into a fail. ``make csa-tempco`` runs ENC with every res_xhigh_po noisy, listed as ``open:miss:csa_enc_plain``.
   * - N5, F1. Three blocks would not fit the CI budget on 2 cores, and a resistive Rf made a 151 us transient take 170 to 200 s.
     - medium
     - The CSA's charges share one 72 us window a corner, the time step is held to 10 ns with the sources' corners as breakpoints, the rate run's first pulse is its reference, and the feedback is one MOS device. Each bench was timed at tt_27 before it ran over the corners (the table in ``blocks/csa/README.md``).
     - Not met. In the CI run of commit cda20e2 the benches of ``signoff run signoff/csa.toml`` took 3346 s of simulation and its planted fault 646 s, 67 core-minutes against the 12 minutes on 2 cores a block may take, much of it in the transient operating points of the corners that do not converge. The whole CI run took 1358 s on 8 cores.
   * - C1. No operating point at the slow corners, because the kit's ss model of an nfet_01v8 0.42/20 um does not evaluate.
     - high
     - The feedback device, its diode copy, the bias sink and the twenty pole-zero copies are nfet_01v8 0.5/20 um, and their cells ``cnleak`` and ``cmpz`` follow. ``olaprimkit.sizes`` simulates every device size of every block netlist alone at each process and temperature of its limits, in signoff's combined library and in the libs.tech/ngspice one, at zero bias, gate and drain at half the supply, and gate on with the drain at the source, and names each size that does not evaluate.
     - ``tests/cases/test_device_sizes.py`` runs every ``blocks/*/*.spice`` through it and holds that the nfet 0.42/20 um is refused at ss at -40, 27 and 85 C while 0.5/20 um passes. Every bench now finds its operating point at every corner (C2).
   * - C2. The operating-point check passed when there was no operating point, its 5 ms transient retry could not succeed, and a fixed port window refused runs at 1.98 V.
     - high
     - A failed ``op`` leaves no values, and every window test is then false, so the bench prints its error line and quits. The 5 ms retry is gone. The window is a fraction of the supply. Newton now starts from a nodeset that leaves the preamplifier's loop, the feedback gate and the start-up timer free, since at -40 C their tt_27 values led it to false states with PRE below ground; a second try without gmin stepping follows a refused state, and ngspice's last resort is a 200 us transient from a dead circuit with the sources ramped, which the start-up path of C3 settles. The runs at 1.98 V are recorded in ``blocks/csa/README.md`` (Operating point).
     - ``tests/cases/test_csa_benches.py``: a cell whose ``op`` fails ends with the error line in the dc and startup benches, a case just past each window edge fails, one just inside runs, and seven ports between the 1.8 V and 1.98 V edges are accepted at one supply only. All 13 corners and the 1.98 V runs gave figures in the run of Results in ``blocks/csa/README.md``.
   * - C3. The preamplifier took milliseconds to start, and the start-up row could not see it.
     - high
     - A timer charged from the bias core holds BYP high for about 20 to 35 us after power-up. Meanwhile switches bypass the four bias filters, tie IN to PF, and hold the feedback gate VG at five sevenths of VDD, within 4 mV of its operating point at -40 C and up to 120 mV below it at 85 C, from a divider that draws current only then. The reference of the pole-zero copies' gate comes from a two-device stack of the same size as its 0.42/20 um reference fingers, so its current stays within 0.12 to 0.22 nA over the corners (it was 0.13 to 1.55 nA). The ``startup`` bench prints ``t_ready`` from a 150 us window.
     - The ``ready`` row is met after the 1 us ramp at 12 corners (17.9 to 33.8 us) but not after the 1 ms ramp (150 us, the window): the timer runs out while VDD is still rising and the preamplifier then rails. At ss_m40_rchigh the 1 us ramp ends in a false state of the kit's resistor model. It stands in ``signoff/pending`` as ``csa:spec:ready/schematic``. ``tests/cases/test_csa_benches.py`` holds ``t_ready`` against a stand-in that settles with a known time constant and one that never settles.
   * - C4, C5, C6. The preamplifier's gain was set at DC only and lost at the hot corners and in the shaper's band, PRE overshot 10% at 1 pF through the follower's pole, and INL and the rate shift at ff_85_rclow came from the same lost gain.
     - high
     - PRE is set 0.1 V lower at 85 C by a follower of L = 0.15 um, which gives the input cascode (now 1000/1 um) at least 2.2 times its Vdsat; the follower is 3200 um wide at twice the current, so PF's pole is 3 times the loop's crossover at 1 pF or more; M1 is 1000/0.55 um; PRE's compensation is one MIM unit with 5.73/8.5 um of res_xhigh_po. ``blocks/csa/study/preamp.py`` prints A at 1, 100 and 300 kHz, f_u, PF's pole, the loop's crossover and phase margin at 1 pF and each cascode's Vds - Vdsat at rest and at the 150 fC minimum at every corner. The configurations tried are tabled in ``blocks/csa/README.md``.
     - ``tests/cases/test_csa_preamp_study.py`` holds the study's lines against a hand-solved stand-in. On the schematic, cdet_gain is -1.86% to +0.74%, pre_overshoot at most 4.42%, INL at most 0.71% and the rate shift at most 0.93% at every corner (the run of Results in ``blocks/csa/README.md``). The study's own figures and the targets it misses are in ``blocks/csa/README.md``.
   * - C7. ENC integrated from 100 Hz left out 72 e-.
     - high
     - The enc bench integrates from 1 Hz, lowers the start a decade at a time while the lowest decade adds 1% or more, and fails if it has not stopped at 1 mHz; it prints the start and the lowest decade's share. ``blocks/csa/study/noise_budget.py`` splits ENC by source and names the sources after the differentiator. The shaper's noise was cut by taking VR from a resistor, 20/2 um mirrors in both amplifiers, a two-unit Miller capacitor in the first, and OUT taken from OTA2's output through 10.9 kOhm, which with the 2 pF load filters that amplifier's noise above the shaper's band.
     - ``tests/cases/test_csa_benches.py`` holds the stand-in's ENC, a 1/f stand-in that makes the bench go lower, one that never converges, and the real circuit's lowest decade under 1% at tt_27; ``tests/cases/test_csa_noise_budget.py`` holds the split on a hand-solved stand-in. ENC is at most 331.9 e- on the schematic (ff_85_rclow); the plain-resistor run reads 365 to 374 e- at 85 C, listed as ``open:miss:csa_enc_plain``.
   * - C8. The CSA's benches spent three blocks' share of CI.
     - medium
     - The failing runs of C1 and C2 are gone. The rate bench's two peaks are each the vertex of a parabola through the lowest sample and its neighbours, and its maximum step is 20 ns; ``pulse.sp`` uses the same interpolation.
     - ``tests/cases/test_csa_benches.py`` holds the interpolated peak against a stand-in whose sampled minimum misses by more than the tolerance. At ff_85_rclow a 20 ns step reads 0.713% against 0.716% at 10 ns. The CSA's ``signoff run`` pinned to two cores took 722 s, the spec check 572 s and the fault 149 s (``blocks/csa/README.md``, Benches).
   * - T1. The TIA's documents left out that it does not start cold at 1.62 V, and res_xhigh_po's tempco and noise.
     - medium
     - README, operating-range record and datasheet say both, with the own runs' worst figures.
     - No test: the change is to documents only.

The sections below give the cases of the second review of the plan where they held for the plan. Each was checked by the shortest simulation that shows it, on the kit's models in ngspice 45.

Reference divider noise
-----------------------

A1's second input sits on a reference near 0.2 V that is naturally made from res_xhigh_po. Because ngspice gives no res_xhigh_po body thermal noise, the noise deck's added 4kT/R2 term covers R2 alone and the divider's own noise is lost. ``tests/cases/test_xhigh_po_gaps.py::test_divider_noise_misses_body_noise`` (run here at commit ad38c7c) runs ``.noise`` at 1 MHz and 27 C on a 160k/20k divider of res_xhigh_po segments (combined library, tt) and on the same divider of plain resistors. The plain divider gives 17.16 nV/rtHz, equal to the hand value sqrt(4kT x 17.77 kOhm), and the kit divider gives 1.42 nV/rtHz, the noise of its heads alone. Referred to the input through 8.6e-5 S at 1 MHz, the lost 17.2 nV/rtHz is about 1.5 pA/rtHz, so a deck that prints 2.2 pA/rtHz would pass a true 2.65 pA/rtHz.

Rule for the noise bench: the noise deck also runs on a copy of the netlist in which every res_xhigh_po is replaced by a plain resistor of its value at the corner and temperature, without the added R2 term, and that run is held to 2.5 pA/rtHz. ``make tia-tempco`` makes this run (bench ``noise_plain``) at all thirteen corners; in the CI run of commit ad38c7c the worst figure on the schematic was 1.91 pA/rtHz at ss_85_rclow, against 1.73 pA/rtHz in signoff's run of the same commit with R2's term alone. The divider of the TIA has a 4 kOhm source, so it adds less than the 160k/20k divider of the case. The run takes the extracted netlist since the layout exists, and on the extracted netlist of commit 334d664 its worst figure was 2.02 pA/rtHz at ff_85_rclow.

Bias current and DC budget without the temperature coefficient
--------------------------------------------------------------

The combined library that signoff loads drops res_xhigh_po's tc1 and tc2, and the planned stand-in repeats only the ac, loop and tran decks. ``tests/cases/test_xhigh_po_gaps.py::test_tempco_lost_in_combined_library`` (run here at commit ad38c7c) biases two 1.41/7.05 segments at the low-resistance corner (section ``ll`` of both libraries) at -40, 27 and 85 C. The combined library reads 17.79, 17.79 and 17.78 kOhm, and the libs.tech/ngspice library 19.72, 17.79 and 16.43 kOhm. At 85 C the real resistance is 0.92 of what signoff simulates, so a bias current set by a res_xhigh_po reference is about 8% higher than signoff sees, and a supply current printed as 1.45 mA is near 1.57 mA against the 1.5 mA limit. For the same reason R2 reads high at the cold corners in the libs.tech/ngspice library only, so the dc deck's swing figure there is low when it comes from signoff's run.

Rule for the benches: the dc and noise decks join the ac, loop and tran decks in the own libs.tech/ngspice run at all thirteen corners, held to the same limits, and the DC budget is read from that run. ``make tia-tempco`` runs all five, and the DC budget table of the TIA's README comes from it. In the CI run of commit ad38c7c the supply current there peaked at 0.583 mA at ff_85_rclow, against 0.536 mA in signoff's run of the same commit.

Local loop of A1 and Cfb (S1, S2, P1)
-------------------------------------

On the first schematic the loop that A1 forms with Cfb, broken at Y, had 13 deg of phase margin at 54 MHz, and 7 deg with 100 fF on Y and X1, 50 fF from FB to IN and 300 fF on TAIL (both rerun here on that schematic at tt_27 with the library that signoff loads). The R2 loop's bench could not see it, because it breaks only the R2 path, and a probe at Y cannot be placed on the extracted netlist.

Fix: the second stage is 96/0.5 um at 360 uA, the Miller capacitor 17 x 17 um, and the second-stage load sits on its own bias line. ``blocks/tia/study/local_loop.py`` breaks the loop at Y with the estimated parasitics, and ``tests/cases/test_local_loop.py`` holds it to 45 deg at every corner at C0 = 10 and 2 pF. With the estimated parasitics (100 fF on Y and X1, 50 fF from FB to IN, 300 fF on TAIL) the worst was 47.0 deg at ss_85_rclow with C0 = 2 pF and 54.0 deg there at 10 pF (commit 8299186). The study now takes every wiring capacitor of the extracted netlist instead, and ``study/local_loop.md`` (commit fd0314d) records 49.1 deg at ss_85_rclow with C0 = 2 pF. The probe deck is held against a one-pole stand-in solved by hand. On the extracted netlist the rows ``settling_c0_range`` and ``overshoot_c0_range`` of ``signoff/tia.toml`` hold settling to 300 ns at C0 = 2, 5 and 20 pF and overshoot to 15% at C0 = 2, 5, 10 and 20 pF (since issue 18 the 10 pF figure is the row ``overshoot``, read from each corner's own tran run). In signoff's run on the schematic of commit 8299186 they were met (190.0 ns at sf_m40_rchigh and 11.1% at ss_85_rclow, both at 20 pF). In the whole signoff run of commit ec6394b they are met on the extracted netlist, with 190.8 ns at sf_m40_rchigh and C0 = 2 pF and 11.2% at ss_85_rclow and C0 = 20 pF, and their pending rows are dropped.

Reference and bias that follow VDD (S3)
---------------------------------------

A1's reference was VDD/9 and the bias current (VDD - Vgs)/R, so PSRR at 1 MHz was 15.4 dB at worst.

Fix: a weak-inversion beta multiplier sets the bias current, and the reference is eight times that current in 2.3 kOhm to VSS with 1.8 pF of MIM capacitance. In signoff's run on the schematic of commit 8299186 the PSRR stretch row is met at every corner, 41.1 dB at worst at ss_85_rclow. That needed the input pair's n-well on TAIL. With the well on VDD an earlier signoff run on the same schematic read 30.2 dB at sf_m40_rchigh, because the pair's body effect carried the supply into A1's input. ``open:stretch:psrr`` is dropped. On the extracted netlist of commit ec6394b the row reads 36.8 dB at ss_m40_rchigh in signoff's whole run.

Follower sink in triode and headroom read by device names (S4, P3, P4)
----------------------------------------------------------------------

The follower's sink sat 14 mV into triode at tt_27 and 51 mV at ff_85 at zero input, and the dc bench read saturation by device names that extraction does not keep. A floor on the loop gain did not separate saturation from triode.

Fix: the sink is a 48/1 um device of a 1:3 mirror, and the reference, which sets V_Q, rises with temperature where the sink's Vdsat does. The dc bench no longer reads any device. The loop bench prints ``gain_drop``, the 1 kHz loop gain at zero input less that at 0.5 V over the transimpedance measured in the same deck, held to 6 dB by a row of ``signoff/tia.toml``. The worst in signoff's run on the schematic of commit 8299186 was 3.94 dB at ss_85_rclow, and on the extracted netlist in the whole run of commit ec6394b it is 3.81 dB there. ``tests/cases/test_bench_figures.py`` holds the figure and its sign against stand-in cells solved by hand. The schematic study prints Vds - Vdsat of every device of A1, the follower and its sink at zero and full-scale input, held to 50 mV by its test; the least is 100 mV on the sink at ff_m40 and zero input.

Start-up of the self-biased reference (P2)
------------------------------------------

A beta multiplier has a state with no current, which a plain operating point does not find.

Fix: a start-up device turns the core on while a weak pull-up holds its gate high, and the core turns it off once live. The ``startup`` bench ramps VDD in 1 us and in 1 ms from a circuit with every node at 0 V and prints the time from the end of the ramp until the supply current last crosses 90% of the operating point's, floored at zero, or the 20 us window when it never does. The row holds it to 10 us. The worst in signoff's run on the schematic of commit 8299186 was 7.40 us at sf_m40_rchigh after the 1 us ramp, where the reference source's gate filter sets the time, and on the extracted netlist in the whole run of commit ec6394b it is 7.53 us at ss_m40_rchigh. The planted fault ``startup_removed`` removes the start-up device from the schematic and the layout, and the whole signoff run of commit ec6394b shows it caught by the startup row, with 20 us at every corner. The figure is held against stand-in cells by ``tests/cases/test_bench_figures.py``.

Planted faults missed for reasons outside the fault (R9)
---------------------------------------------------------

Three planted faults could pass for reasons that have nothing to do with the fault. A ring around a whole block hid a primitive whose own ring was removed, an opened segment of a single R2 string left IN with no DC path, so that the printed transimpedance came from leakage, and a loop that rings without ever entering the settling band printed no settling figure at all.

Fix: ``olaprim tapring`` counts a ring for a diffusion only when it is the innermost ring around it and encloses no other ring, and every MOS device of the TIA, the follower included, sits in the ring of its own cell. ``tests/cases/test_tapring.py::test_removed_ring_inside_an_outer_ring_fails`` removes the ring of either of two devices inside an outer ptap ring, and ``test_own_rings_inside_an_outer_ring_pass`` keeps both. The ``[[fault]]`` entry ``guard_ring_removed`` removes the tap of the follower's ring from the TIA layout and runs the command on ``build/tia.gds``. R2 is two parallel strings of four segments, so the entry ``r2_segment_open``, which cuts the link in the middle of one string in the schematic and the layout, doubles R2 and keeps the DC path. The tran bench prints its 2 us window when the output never settles, and the entry ``cfb_one_unit_settling`` cuts Cfb to one unit and must fail the settling row.

The whole signoff run made on the tree of commit a970cf7 shows all three caught. The command printed ``outside every ring: FAIL`` for the follower's diffusion and exited with status 1. The opened segment gave 38.69 kOhm at worst against the 25 kOhm limit, twice the 19.33 kOhm of the product. With one unit of Cfb the loop never settled within the window at ss_85_rclow and ff_85_rclow, so the row read 2000 ns, and the least figure was 1292 ns.

Reference resistor noise (P5)
-----------------------------

ngspice gives the reference resistor's body no thermal noise, so signoff's noise row cannot see it.

Fix: the own run with every res_xhigh_po as a plain resistor covers it, and the reference is 2.3 kOhm at about 96 uA. The core's own noise is filtered from the reference source's gate by about 0.3 MOhm and 5 pF. In the own run on commit 8299186 the worst was 2.02 pA/rtHz at ff_85_rclow. Its deck there, rerun once with per-device contributions, gives 1.14 pA/rtHz for R2, 0.65 for the filter resistor, 0.56 for the reference resistor and 0.32 for the core resistor, and 0.67 and 0.65 pA/rtHz for the core's diode and the reference source.

Tran window
-----------

Until issue 18 the tran bench held each level of its input pulse for 2 us, and the 70 tran runs of a whole signoff run took 87% of its simulation time, 1155 s of 1481 s in the run of commit 6bb3ef6 with ``taskset -c 0,1``. The slowest edge of that commit's whole run settled in 190.8 ns, at sf_m40_rchigh with C0 = 2 pF. ``blocks/tia/study/tran_window.py`` reran that corner's deck and the most ringing one (ss_85_rclow, C0 = 20 pF) with each level held for 8 us. At 0.5 us after each edge OUT was within 1 nV of its value 8 us after the edge, against 0.01% of the step (44 and 33 uV), while 150 ns after the edge it was still 1.8 to 2.0 mV and 0.38 mV away. ``blocks/tia/study/tran_window.md`` gives the table. Each level is now held for 0.5 us, which leaves 0.3 us after the slowest edge, and a loop that never enters the band prints 500 ns.
