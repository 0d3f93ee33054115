import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from schematic import cap, chain, mos, pins, res, title, write  # noqa: E402

pins([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IN"), ("opin", "OUT"), ("ipin", "FB")])

title("bias core", -260, -200)
mos("nfet", "MN0", 60, 420, "NB", "NB", "VSS", "VSS", 20, 0.5, 4)
mos("nfet", "MN1", 340, 420, "SU", "NB", "VSS", "VSS", 20, 0.5, 4)
mos("nfet", "MN2", 620, 420, "PB2", "NB", "VSS", "VSS", 40, 0.5, 8)
mos("nfet", "MK", 900, 420, "PB", "NB", "RS", "VSS", 160, 0.5, 32)
res("RB", 1240, 420, "RS", "VSS", "VSS", 1.41, 4)
mos("pfet", "MP0", 60, 60, "PB", "PB", "VDD", "VDD", 4, 2, 2)
mos("pfet", "MP1", 340, 60, "NB", "PB", "VDD", "VDD", 4, 2, 2)
mos("pfet", "SP", 620, 60, "SU", "VSS", "VDD", "VDD", 0.42, 20, 1)
mos("nfet", "ST", 900, 60, "PB", "SU", "NB", "VSS", 1, 0.5, 1)

title("reference", 1460, -200)
chain(["RF1", "RF2", "RF3", "RF4"], 1520, -80, ["PB", "f1", "f2", "f3", "PF"], "VSS", 0.35, 13)
for i in range(4):
    cap(f"CP{i + 1}", 1720 + i * 200, 60, "PF", "VDD", 25, 25)
mos("pfet", "MR", 1720, 420, "REF", "PF", "VDD", "VDD", 32, 2, 16)
res("RR", 2060, 420, "REF", "VSS", "VSS", 2.85, 3)
cap("CR1", 2260, 420, "REF", "VSS", 15, 15)
cap("CR2", 2460, 420, "REF", "VSS", 15, 15)

title("signal bias", 2760, -200)
mos("pfet", "MQ0", 2820, 60, "PB2", "PB2", "VDD", "VDD", 20, 0.5, 2)
mos("pfet", "MQ1", 3100, 60, "TAIL", "PB2", "VDD", "VDD", 120, 0.5, 12)
mos("pfet", "MQ2", 3380, 60, "Y", "PB2", "VDD", "VDD", 360, 0.5, 36)
mos("pfet", "MQ3", 3660, 60, "NS", "PB2", "VDD", "VDD", 20, 0.5, 2)

title("input pair and load", 3980, -200)
mos("pfet", "MA", 4040, 60, "DA", "IN", "TAIL", "TAIL", 400, 0.5, 8)
mos("pfet", "MB", 4320, 60, "X1", "REF", "TAIL", "TAIL", 400, 0.5, 8)
mos("nfet", "ML0", 4040, 420, "DA", "DA", "VSS", "VSS", 12, 1.5, 4)
mos("nfet", "ML1", 4320, 420, "X1", "DA", "VSS", "VSS", 12, 1.5, 4)

title("second stage and compensation", 4700, -200)
mos("nfet", "M2", 4760, 420, "Y", "X1", "VSS", "VSS", 96, 0.5, 24)
cap("CC", 4800, 60, "Y", "X1", 17, 17)

title("Cfb", 5380, -200)
for i in range(6):
    cap(f"CF{i + 1}", 5440 + i * 200, 60, "Y", "IN", 8.615, 8.615)

title("follower and sink", 6680, -200)
mos("nfet", "MF", 6740, 60, "VDD", "Y", "OUT", "VSS", 200, 0.5, 16)
mos("nfet", "MS0", 6740, 420, "NS", "NS", "VSS", "VSS", 16, 1, 2)
mos("nfet", "MS1", 7020, 420, "OUT", "NS", "VSS", "VSS", 48, 1, 6)

title("R2", -260, 700)
chain(["R1", "R2", "R3", "R4"], -200, 820, ["FB", "n1", "n2", "n3", "IN"], "VSS", 1.41, 6.52)
chain(["R5", "R6", "R7", "R8"], 80, 820, ["FB", "n4", "n5", "n6", "IN"], "VSS", 1.41, 6.52)

title("dummies", 440, 700)
mos("nfet", "DN1", 500, 880, "VSS", "VSS", "VSS", "VSS", 10, 0.5, 2)
mos("pfet", "DP1", 780, 880, "VDD", "VDD", "VDD", "VDD", 4, 2, 2)
mos("pfet", "DQ1", 1060, 880, "VDD", "VDD", "VDD", "VDD", 20, 0.5, 2)
mos("pfet", "DA1", 1340, 880, "TAIL", "TAIL", "TAIL", "TAIL", 100, 0.5, 2)
mos("nfet", "DL1", 1620, 880, "VSS", "VSS", "VSS", "VSS", 6, 1.5, 2)
mos("nfet", "DS1", 1900, 880, "VSS", "VSS", "VSS", "VSS", 16, 1, 2)
mos("nfet", "DK1", 2180, 880, "RS", "RS", "RS", "VSS", 10, 0.5, 2)
mos("pfet", "DMR1", 2460, 880, "VDD", "VDD", "VDD", "VDD", 4, 2, 2)
mos("nfet", "DM1", 2740, 880, "VSS", "VSS", "VSS", "VSS", 8, 0.5, 2)
mos("nfet", "DF1", 3020, 880, "OUT", "OUT", "OUT", "VSS", 25, 0.5, 2)
dres = [(f"DR{i}", 1.41, 6.52) for i in range(1, 5)] + [(f"DRB{i}", 1.41, 4) for i in (1, 2)]
dres += [(f"DRF{i}", 0.35, 13) for i in (1, 2)] + [(f"DRR{i}", 2.85, 3) for i in (1, 2)]
for i, (n, w, l) in enumerate(dres):
    res(n, 500 + (i % 5) * 220, 1200 + (i // 5) * 160, "VSS", "VSS", "VSS", w, l)

write("tia.sch")
