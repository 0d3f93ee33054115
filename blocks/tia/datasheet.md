# Shunt-feedback TIA

The TIA is the current-to-voltage converter of Danilov and Polonnikov, "Structural Methods for Increasing the Speed of Operational Amplifiers", in its form with a local feedback capacitor. The amplifier A1 has Cfb from its output to IN, a source follower drives OUT, and R2 (about 19.35 kOhm) closes the loop from FB to IN. The sensor current is drawn out of IN, so OUT rises from its quiescent voltage by the input current times R2. The block is drawn in SKY130 and is specified with C0 = 10 pF on IN, CL = 2 pF on OUT and VDD = 1.8 V, for a full-scale step of 20 uA drawn out of IN.

{run}

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.8 V. At -40 C the block does not start from a supply ramp to 1.62 V, nor from a slow ramp to 1.71 V at ss. |
| VSS | supply | ground and substrate |
| IN | input | sensor current, with C0 from IN to VSS |
| OUT | output | source follower output |
| FB | input | far end of R2, tied to OUT by the user |

## Electrical characteristics

The rows are simulated on the netlist extracted from the layout, at the thirteen corners of the specification (tt, ss and ff at -40, 27 and 85 C, and ss and ff with the high resistor and capacitor sheets at -40 C and the low sheets at 85 C) and at sf_m40_rchigh. The transimpedance row is held at the nine corners with typical passives, and a stretch row prints it at the passive corners. The corner name gives the process and temperature (m40 is -40 C), and rchigh or rclow the passive sheets. Worst is the figure nearest to or furthest past the limit, and Corner is where it occurs. A corner followed by c0 or vdd is that corner with C0 or VDD changed, as the condition states.

Signoff's model library drops the temperature coefficient and the thermal noise of res_xhigh_po, the device of R2 and of the bias, reference and filter resistors. The project's own runs with both in place meet the limit of every binding row that they run, but give larger worst figures: input noise 2.02 pA/rtHz at ff_85_rclow (the plain-resistor run of `make tia-tempco` on the extracted netlist of commit 334d664), settling 172.0 ns at ss_m40_rchigh (the libs.tech/ngspice run of `make tia-tempco` on the same netlist), settling over C0 209.9 ns at ff_m40_rchigh with C0 = 2 pF and `gain_drop` 4.81 dB at ss_85_rclow (the run of `blocks/tia/study/operating_range.py` named under Operating range, which ran C0 = 2 and 5 pF at four corners and 20 pF at all fourteen).

{rows}

### Stretch rows

The stretch rows are measured and printed but do not gate the block. The rows at VDD = 1.62 and 1.98 V are stretch rows, not the block's supply range, which is 1.8 V. They start from an operating point found with a nodeset, which finds the live state, and at -40 C the block does not start from a supply ramp to 1.62 V, so their 1.62 V figures at -40 C are operating points that a supply ramp does not reach.

{stretch}

## Operating range

The ranges below are not figures of the signoff run named above. They come from a run of `blocks/tia/study/operating_range.py` on the extracted netlist with the kit's libs.tech/ngspice models, which started on 2026-12-24 at 17:19 UTC on commit 6bb3ef6 and is recorded in `blocks/tia/study/operating_range.md`.

| Quantity | Range | Condition | Corners tried |
|---|---|---|---|
| C0 | 1 to 20 pF | settling to 0.1% within 300 ns and overshoot within 15% after a 20 uA step, each edge | tt_27, ff_m40_rchigh, sf_m40_rchigh and ss_85_rclow at 1, 2, 5, 10 and 20 pF, and all fourteen corners at 1 and 20 pF |
| current drawn out of IN | 0 to 31.8 uA | OUT within 1% of the line through V_Q at the small-signal transimpedance | all fourteen, least at ss_m40_rchigh (41.2 uA at tt_27) |

Above 20 pF the overshoot passes 15% first, near 24 pF at ss_85_rclow. The linear input range ends where OUT reaches 0.96 to 1.06 V, so it is least where R2 is highest.

## Layout

{area}

## Plots

{plots}
