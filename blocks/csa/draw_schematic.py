import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from schematic import cap, chain, mos, pins, res, title, write  # noqa: E402


def ladder(prefix, x, y, first, last, count, w, l, rows=9):
    taps = [f"{prefix.lower()}_{i}" for i in range(1, count)]
    chain([f"{prefix}{i}" for i in range(1, count + 1)], x, y, [first] + taps + [last], "VSS", w, l, rows)


def bank(prefix, count, x, y, a, c, w, l, cols=10):
    for i in range(count):
        cap(f"{prefix}{i + 1}", x + i % cols * 200, y + i // cols * 200, a, c, w, l)


def amplifier(tag, x, minus, output, miller, drive):
    # the two shaper amplifiers: nfet pair, pfet mirror, pfet output stage, Miller capacitor and its resistor
    drain, first, tail, zero = f"DA{tag}", f"O{tag}", f"T{tag}", f"Z{tag}"
    mos("nfet", f"A{tag}P", x, 420, drain, minus, tail, "VSS", 200, 2, 16)
    mos("nfet", f"A{tag}N", x + 280, 420, first, "VR", tail, "VSS", 200, 2, 16)
    mos("pfet", f"A{tag}L", x, 60, drain, drain, "VDD", "VDD", 20, 2, 2)
    mos("pfet", f"A{tag}M", x + 280, 60, first, drain, "VDD", "VDD", 20, 2, 2)
    mos("pfet", f"A{tag}O", x + 560, 60, output, first, "VDD", "VDD", drive, 1, drive // 10)
    bank(f"CC{tag}", miller, x + 840, 60, output, zero, 30, 30)
    res(f"RZ{tag}", x + 840, 420, zero, first, "VSS", 2.85, 1.43)


pins([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IN"), ("opin", "PRE"), ("opin", "OUT")])

title("bias core", -260, -200)
mos("nfet", "MN0", 60, 420, "NB", "NB", "VSS", "VSS", 20, 0.5, 4)
mos("nfet", "MN1", 340, 420, "SU", "NB", "VSS", "VSS", 20, 0.5, 4)
mos("nfet", "MK", 620, 420, "PB", "NB", "RS", "VSS", 160, 0.5, 32)
res("RB", 960, 420, "RS", "VSS", "VSS", 1.41, 4)
mos("pfet", "MP0", 60, 60, "PB", "PB", "VDD", "VDD", 4, 2, 2)
mos("pfet", "MP1", 340, 60, "NB", "PB", "VDD", "VDD", 4, 2, 2)
mos("pfet", "SP", 620, 60, "SU", "VSS", "VDD", "VDD", 0.42, 20, 1)
mos("nfet", "ST", 900, 60, "PB", "SU", "NB", "VSS", 1, 0.5, 1)

title("bias outputs", 1260, -200)
ladder("RNB", 1360, 820, "NB", "NBF", 9, 0.35, 97.2)
bank("CNB", 6, 1640, 820, "NBF", "VSS", 30, 30)
mos("pfet", "MP2", 1320, 60, "NSKR", "PB", "VDD", "VDD", 4, 2, 2)
mos("pfet", "MP3", 1600, 60, "VNC", "PB", "VDD", "VDD", 4, 2, 2)
mos("nfet", "MN2", 1320, 420, "VCPD", "NBF", "VSS", "VSS", 20, 0.5, 4)
mos("nfet", "MN4", 1880, 420, "PF", "NBF", "VSS", "VSS", 200, 0.5, 40)
mos("nfet", "MN5", 2160, 420, "T1", "NBF", "VSS", "VSS", 80, 0.5, 16)
mos("nfet", "MN6", 2440, 420, "V1", "NBF", "VSS", "VSS", 80, 0.5, 16)
mos("nfet", "MN7", 2720, 420, "T2", "NBF", "VSS", "VSS", 80, 0.5, 16)
mos("nfet", "MN8", 3000, 420, "OA", "NBF", "VSS", "VSS", 120, 0.5, 24)
mos("nfet", "MN9", 3280, 420, "IRD", "NBF", "VSS", "VSS", 0.5, 20, 1)
# the reference and its two-device stack share L and finger width, so the ratio holds over temperature
mos("pfet", "MPR", 1880, 60, "IRD", "IRD", "VDD", "VDD", 42, 20, 100)
mos("pfet", "MPI1", 2160, 60, "MPI", "IRD", "VDD", "VDD", 0.42, 20, 1)
mos("pfet", "MPI2", 2440, 60, "VG", "IRD", "MPI", "VDD", 0.42, 20, 1)

title("preamplifier", 3660, -200)
mos("pfet", "M1", 3720, 60, "D1", "IN", "VDD", "VDD", 1000, 0.55, 50)
mos("pfet", "MC", 4000, 60, "PRE", "VCP", "D1", "VDD", 1000, 1, 50)
mos("pfet", "MCB", 4280, 60, "VCPD", "VCPD", "VDD", "VDD", 6, 1, 1)
ladder("RCP", 5000, 820, "VCPD", "VCP", 9, 0.35, 97.2)
bank("CVCP", 6, 4600, 60, "VCP", "VDD", 30, 30)
mos("nfet", "MNC", 3720, 420, "PRE", "VNC", "DSK", "VSS", 240, 1, 24)
mos("nfet", "MSK", 4000, 420, "DSK", "NSK", "RDG", "VSS", 200, 4, 40)
mos("nfet", "MSKR", 4280, 420, "NSKR", "NSKR", "RDGR", "VSS", 10, 4, 2)
for i in range(4):
    res(f"RDG{i + 1}", 3760 + i * 240, 820, "RDG", "VSS", "VSS", 1.41, 3.02)
chain([f"RDGR{i}" for i in range(1, 6)], 4760, 820, ["RDGR", "g1", "g2", "g3", "g4", "VSS"], "VSS", 1.41, 3.02)
ladder("RNF", 5240, 820, "NSKR", "NSK", 18, 0.35, 97.2)
bank("CNF", 6, 5100, 420, "NSK", "VSS", 30, 30)
mos("nfet", "MNCB", 4560, 420, "VNC", "VNC", "SNC", "VSS", 10, 1, 1)
res("RNC", 4900, 420, "SNC", "VSS", "VSS", 0.35, 10.5)
bank("CPRE", 1, 5800, 60, "PRC", "VSS", 30, 30)
res("RPRE", 5800, 420, "PRE", "PRC", "VSS", 5.73, 8.5)

title("follower and feedback", 6360, -200)
# a short follower keeps PRE low enough for the input cascode at 85 C
mos("nfet", "MFO", 6420, 60, "VDD", "PRE", "PF", "VSS", 3200, 0.15, 160)
cap("CF", 6760, 60, "IN", "PF", 17, 17)
mos("nfet", "MF", 6420, 420, "IN", "VG", "PF", "VSS", 0.5, 20, 1)
mos("nfet", "MR", 6700, 420, "VG", "VG", "IN", "VSS", 0.5, 20, 1)
cap("CG", 7000, 420, "VG", "VDD", 30, 30)

title("pole-zero", 7260, -200)
bank("CPZ", 20, 7320, 60, "PF", "X", 17, 17)
# twenty single fingers: the kit has no nfet_01v8 bin for one 8.4 um device at L = 20 um
for unit in range(20):
    mos("nfet", f"MPZ{unit + 1}", 7320 + unit % 10 * 280, 780 + unit // 10 * 360, "X", "VG", "PF", "VSS", 0.5, 20, 1)

title("shaper reference", 9400, -200)
mos("pfet", "MRD", 9460, 60, "VRD", "VRD", "VDD", "VDD", 100, 0.5, 4)
res("RVRD", 9460, 420, "VRD", "VSS", "VSS", 0.35, 11.5)
ladder("RVR", 9500, 820, "VRD", "VR", 18, 0.35, 97.2)
bank("CVR", 6, 9760, 60, "VR", "VSS", 30, 30)

title("differentiator", 11000, -200)
ladder("RS", 11100, 820, "V1", "X", 7, 5.73, 31.2)
bank("CS", 4, 12400, 60, "V1", "X", 27, 27)
amplifier("1", 11060, "X", "V1", 2, 40)

title("integrator", 12960, -200)
res("RA1", 13060, 820, "V1", "Y2", "VSS", 5.73, 31.2)
ladder("RI", 13300, 820, "OA", "Y2", 4, 5.73, 31.2)
ladder("RO", 13540, 820, "Y2", "VSS", 8, 5.73, 31.2)
bank("CB", 4, 15100, 60, "OA", "Y2", 30, 30)
amplifier("2", 13020, "Y2", "OA", 4, 60)
# OUT is OA through one more segment: with the 2 pF load it makes a pole of about 22 ns outside the loop, which
# cuts OTA2's output noise above the shaper's band
res("RF", 13780, 820, "OA", "OUT", "VSS", 5.73, 31.2)

title("start-up", 16400, -200)
# BYP is high from power-up until RDY, charged from the core, passes the inverter; meanwhile the bias filters are
# bypassed, IN is tied to PF, and VG is held by a divider of VDD a little below its operating point
mos("pfet", "MT", 16460, 60, "RDY", "PB", "VDD", "VDD", 0.5, 20, 1)
bank("CT", 4, 16460, 420, "RDY", "VSS", 30, 30)
mos("pfet", "MI1P", 17000, 60, "BYP", "RDY", "VDD", "VDD", 1, 0.5, 1)
mos("nfet", "MI1N", 17000, 420, "BYP", "RDY", "VSS", "VSS", 1, 0.5, 1)
mos("pfet", "MI2P", 17280, 60, "BYPN", "BYP", "VDD", "VDD", 1, 0.5, 1)
mos("nfet", "MI2N", 17280, 420, "BYPN", "BYP", "VSS", "VSS", 1, 0.5, 1)
mos("nfet", "SW1", 17560, 420, "NB", "BYP", "NBF", "VSS", 2, 0.5, 1)
mos("nfet", "SW2", 17840, 420, "VCPD", "BYP", "VCP", "VSS", 2, 0.5, 1)
mos("nfet", "SW3", 18120, 420, "NSKR", "BYP", "NSK", "VSS", 2, 0.5, 1)
mos("nfet", "SW4", 18400, 420, "VRD", "BYP", "VR", "VSS", 2, 0.5, 1)
mos("nfet", "SW7", 18680, 420, "IN", "BYP", "PF", "VSS", 1, 0.5, 1)
mos("pfet", "SW5", 17560, 60, "VGD", "BYPN", "VG", "VDD", 2, 0.5, 1)
chain([f"RGD{i}" for i in range(1, 8)], 19000, 820, ["VDD", "rgd_1", "VGD", "rgd_3", "rgd_4", "rgd_5", "rgd_6", "VGB"],
      "VSS", 0.35, 97.2)
mos("nfet", "SW6", 18960, 420, "VGB", "BYP", "VSS", "VSS", 2, 0.5, 1)

write("csa.sch")
