Design review cases
===================

The cases of the second review of the plan are entered here where they held for the plan. Each was checked by the shortest simulation that shows it, on the kit's models in ngspice 45.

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

Fix: the second stage is 96/0.5 um at 360 uA, the Miller capacitor 17 x 17 um, and the second-stage load sits on its own bias line. ``blocks/tia/study/local_loop.py`` breaks the loop at Y with the estimated parasitics, and ``tests/cases/test_local_loop.py`` holds it to 45 deg at every corner at C0 = 10 and 2 pF. With the estimated parasitics (100 fF on Y and X1, 50 fF from FB to IN, 300 fF on TAIL) the worst was 47.0 deg at ss_85_rclow with C0 = 2 pF and 54.0 deg there at 10 pF (commit 8299186). The study now takes every wiring capacitor of the extracted netlist instead, and ``study/local_loop.md`` (commit fd0314d) records 49.1 deg at ss_85_rclow with C0 = 2 pF. The probe deck is held against a one-pole stand-in solved by hand. On the extracted netlist the rows ``settling_c0_range`` and ``overshoot_c0_range`` of ``signoff/tia.toml`` hold settling to 300 ns at C0 = 2, 5 and 20 pF and overshoot to 15% at C0 = 2, 5, 10 and 20 pF. In signoff's run on the schematic of commit 8299186 they were met (190.0 ns at sf_m40_rchigh and 11.1% at ss_85_rclow, both at 20 pF). In the whole signoff run of commit ec6394b they are met on the extracted netlist, with 190.8 ns at sf_m40_rchigh and C0 = 2 pF and 11.2% at ss_85_rclow and C0 = 20 pF, and their pending rows are dropped.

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
