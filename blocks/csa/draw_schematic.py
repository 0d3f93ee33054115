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


def amplifier(tag, x, minus, output, miller):
    # the two shaper amplifiers: nfet pair, pfet mirror, pfet output stage, Miller capacitor and its resistor
    drain, first, tail, zero = f"DA{tag}", f"O{tag}", f"T{tag}", f"Z{tag}"
    mos("nfet", f"A{tag}P", x, 420, drain, minus, tail, "VSS", 200, 2, 16)
    mos("nfet", f"A{tag}N", x + 280, 420, first, "VR", tail, "VSS", 200, 2, 16)
    mos("pfet", f"A{tag}L", x, 60, drain, drain, "VDD", "VDD", 40, 1, 4)
    mos("pfet", f"A{tag}M", x + 280, 60, first, drain, "VDD", "VDD", 40, 1, 4)
    mos("pfet", f"A{tag}O", x + 560, 60, output, first, "VDD", "VDD", 120, 1, 8)
    if miller == 1:
        cap(f"CC{tag}", x + 840, 60, output, zero, 30, 30)
    else:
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
mos("nfet", "MN3", 1600, 420, "VRD", "NBF", "VSS", "VSS", 20, 0.5, 4)
mos("nfet", "MN4", 1880, 420, "PF", "NBF", "VSS", "VSS", 100, 0.5, 20)
mos("nfet", "MN5", 2160, 420, "T1", "NBF", "VSS", "VSS", 60, 0.5, 12)
mos("nfet", "MN6", 2440, 420, "V1", "NBF", "VSS", "VSS", 100, 0.5, 20)
mos("nfet", "MN7", 2720, 420, "T2", "NBF", "VSS", "VSS", 80, 0.5, 16)
mos("nfet", "MN8", 3000, 420, "OUT", "NBF", "VSS", "VSS", 120, 0.5, 24)
mos("nfet", "MN9", 3280, 420, "IRD", "NBF", "VSS", "VSS", 0.42, 20, 1)
mos("pfet", "MPR", 1880, 60, "IRD", "IRD", "VDD", "VDD", 80, 10, 80)
mos("pfet", "MPI", 2160, 60, "VG", "IRD", "VDD", "VDD", 0.42, 20, 1)

title("preamplifier", 3660, -200)
mos("pfet", "M1", 3720, 60, "D1", "IN", "VDD", "VDD", 1000, 0.5, 50)
mos("pfet", "MC", 4000, 60, "PRE", "VCP", "D1", "VDD", 2000, 1, 100)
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
bank("CPRE", 3, 5800, 60, "PRC", "VSS", 30, 30)
res("RPRE", 5800, 420, "PRE", "PRC", "VSS", 5.73, 17)

title("follower and feedback", 6360, -200)
mos("nfet", "MFO", 6420, 60, "VDD", "PRE", "PF", "VSS", 1600, 0.5, 80)
cap("CF", 6760, 60, "IN", "PF", 17, 17)
mos("nfet", "MF", 6420, 420, "IN", "VG", "PF", "VSS", 0.42, 20, 1)
mos("nfet", "MR", 6700, 420, "VG", "VG", "IN", "VSS", 0.42, 20, 1)
cap("CG", 7000, 420, "VG", "VSS", 30, 30)

title("pole-zero", 7260, -200)
bank("CPZ", 20, 7320, 60, "PF", "X", 17, 17)
# twenty single fingers: the kit has no nfet_01v8 bin for one 8.4 um device at L = 20 um
for unit in range(20):
    mos("nfet", f"MPZ{unit + 1}", 7320 + unit % 10 * 280, 780 + unit // 10 * 360, "X", "VG", "PF", "VSS", 0.42, 20, 1)

title("shaper reference", 9400, -200)
mos("pfet", "MRD", 9460, 60, "VRD", "VRD", "VDD", "VDD", 100, 0.5, 4)
ladder("RVR", 9500, 820, "VRD", "VR", 18, 0.35, 97.2)
bank("CVR", 6, 9760, 60, "VR", "VSS", 30, 30)

title("differentiator", 11000, -200)
ladder("RS", 11100, 820, "V1", "X", 7, 5.73, 31.2)
bank("CS", 4, 12100, 60, "V1", "X", 27, 27)
amplifier("1", 11060, "X", "V1", 1)

title("integrator", 12960, -200)
res("RA1", 13060, 820, "V1", "Y2", "VSS", 5.73, 31.2)
ladder("RI", 13300, 820, "OUT", "Y2", 4, 5.73, 31.2)
ladder("RO", 13540, 820, "Y2", "VSS", 8, 5.73, 31.2)
bank("CB", 5, 14700, 60, "OUT", "Y2", 30, 30)
amplifier("2", 13020, "Y2", "OUT", 4)

write("csa.sch")
