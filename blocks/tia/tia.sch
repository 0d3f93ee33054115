v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pins} -760 -200 0 0 0.6 0.6 {}
T {bias core} -260 -200 0 0 0.6 0.6 {}
T {reference} 1460 -200 0 0 0.6 0.6 {}
T {signal bias} 2760 -200 0 0 0.6 0.6 {}
T {input pair and load} 3980 -200 0 0 0.6 0.6 {}
T {second stage and compensation} 4700 -200 0 0 0.6 0.6 {}
T {Cfb} 5380 -200 0 0 0.6 0.6 {}
T {follower and sink} 6680 -200 0 0 0.6 0.6 {}
T {R2} -260 700 0 0 0.6 0.6 {}
T {dummies} 440 700 0 0 0.6 0.6 {}
N 20 420 40 420 {lab=NB}
N 80 370 80 390 {lab=NB}
N 80 450 80 470 {lab=VSS}
N 80 420 180 420 {lab=VSS}
N 300 420 320 420 {lab=NB}
N 360 370 360 390 {lab=SU}
N 360 450 360 470 {lab=VSS}
N 360 420 460 420 {lab=VSS}
N 580 420 600 420 {lab=NB}
N 640 370 640 390 {lab=PB2}
N 640 450 640 470 {lab=VSS}
N 640 420 740 420 {lab=VSS}
N 860 420 880 420 {lab=NB}
N 920 370 920 390 {lab=PB}
N 920 450 920 470 {lab=RS}
N 920 420 1020 420 {lab=VSS}
N 1240 370 1240 390 {lab=RS}
N 1240 450 1240 470 {lab=VSS}
N 1200 420 1220 420 {lab=VSS}
N 20 60 40 60 {lab=PB}
N 80 10 80 30 {lab=VDD}
N 80 90 80 110 {lab=PB}
N 80 60 180 60 {lab=VDD}
N 300 60 320 60 {lab=PB}
N 360 10 360 30 {lab=VDD}
N 360 90 360 110 {lab=NB}
N 360 60 460 60 {lab=VDD}
N 580 60 600 60 {lab=VSS}
N 640 10 640 30 {lab=VDD}
N 640 90 640 110 {lab=SU}
N 640 60 740 60 {lab=VDD}
N 860 60 880 60 {lab=SU}
N 920 10 920 30 {lab=PB}
N 920 90 920 110 {lab=NB}
N 920 60 1020 60 {lab=VSS}
N 1520 -130 1520 -110 {lab=PB}
N 1520 -50 1520 -30 {lab=f1}
N 1480 -80 1500 -80 {lab=VSS}
N 1520 -30 1520 -10 {lab=f1}
N 1520 50 1520 70 {lab=f2}
N 1480 20 1500 20 {lab=VSS}
N 1520 70 1520 90 {lab=f2}
N 1520 150 1520 170 {lab=f3}
N 1480 120 1500 120 {lab=VSS}
N 1520 170 1520 190 {lab=f3}
N 1520 250 1520 270 {lab=PF}
N 1480 220 1500 220 {lab=VSS}
N 1720 10 1720 30 {lab=PF}
N 1720 90 1720 110 {lab=VDD}
N 1920 10 1920 30 {lab=PF}
N 1920 90 1920 110 {lab=VDD}
N 2120 10 2120 30 {lab=PF}
N 2120 90 2120 110 {lab=VDD}
N 2320 10 2320 30 {lab=PF}
N 2320 90 2320 110 {lab=VDD}
N 1680 420 1700 420 {lab=PF}
N 1740 370 1740 390 {lab=VDD}
N 1740 450 1740 470 {lab=REF}
N 1740 420 1840 420 {lab=VDD}
N 2060 370 2060 390 {lab=REF}
N 2060 450 2060 470 {lab=VSS}
N 2020 420 2040 420 {lab=VSS}
N 2260 370 2260 390 {lab=REF}
N 2260 450 2260 470 {lab=VSS}
N 2460 370 2460 390 {lab=REF}
N 2460 450 2460 470 {lab=VSS}
N 2780 60 2800 60 {lab=PB2}
N 2840 10 2840 30 {lab=VDD}
N 2840 90 2840 110 {lab=PB2}
N 2840 60 2940 60 {lab=VDD}
N 3060 60 3080 60 {lab=PB2}
N 3120 10 3120 30 {lab=VDD}
N 3120 90 3120 110 {lab=TAIL}
N 3120 60 3220 60 {lab=VDD}
N 3340 60 3360 60 {lab=PB2}
N 3400 10 3400 30 {lab=VDD}
N 3400 90 3400 110 {lab=Y}
N 3400 60 3500 60 {lab=VDD}
N 3620 60 3640 60 {lab=PB2}
N 3680 10 3680 30 {lab=VDD}
N 3680 90 3680 110 {lab=NS}
N 3680 60 3780 60 {lab=VDD}
N 4000 60 4020 60 {lab=IN}
N 4060 10 4060 30 {lab=TAIL}
N 4060 90 4060 110 {lab=DA}
N 4060 60 4160 60 {lab=TAIL}
N 4280 60 4300 60 {lab=REF}
N 4340 10 4340 30 {lab=TAIL}
N 4340 90 4340 110 {lab=X1}
N 4340 60 4440 60 {lab=TAIL}
N 4000 420 4020 420 {lab=DA}
N 4060 370 4060 390 {lab=DA}
N 4060 450 4060 470 {lab=VSS}
N 4060 420 4160 420 {lab=VSS}
N 4280 420 4300 420 {lab=DA}
N 4340 370 4340 390 {lab=X1}
N 4340 450 4340 470 {lab=VSS}
N 4340 420 4440 420 {lab=VSS}
N 4720 420 4740 420 {lab=X1}
N 4780 370 4780 390 {lab=Y}
N 4780 450 4780 470 {lab=VSS}
N 4780 420 4880 420 {lab=VSS}
N 4800 10 4800 30 {lab=Y}
N 4800 90 4800 110 {lab=X1}
N 5440 10 5440 30 {lab=Y}
N 5440 90 5440 110 {lab=IN}
N 5640 10 5640 30 {lab=Y}
N 5640 90 5640 110 {lab=IN}
N 5840 10 5840 30 {lab=Y}
N 5840 90 5840 110 {lab=IN}
N 6040 10 6040 30 {lab=Y}
N 6040 90 6040 110 {lab=IN}
N 6240 10 6240 30 {lab=Y}
N 6240 90 6240 110 {lab=IN}
N 6440 10 6440 30 {lab=Y}
N 6440 90 6440 110 {lab=IN}
N 6700 60 6720 60 {lab=Y}
N 6760 10 6760 30 {lab=VDD}
N 6760 90 6760 110 {lab=OUT}
N 6760 60 6860 60 {lab=VSS}
N 6700 420 6720 420 {lab=NS}
N 6760 370 6760 390 {lab=NS}
N 6760 450 6760 470 {lab=VSS}
N 6760 420 6860 420 {lab=VSS}
N 6980 420 7000 420 {lab=NS}
N 7040 370 7040 390 {lab=OUT}
N 7040 450 7040 470 {lab=VSS}
N 7040 420 7140 420 {lab=VSS}
N -200 770 -200 790 {lab=FB}
N -200 850 -200 870 {lab=n1}
N -240 820 -220 820 {lab=VSS}
N -200 870 -200 890 {lab=n1}
N -200 950 -200 970 {lab=n2}
N -240 920 -220 920 {lab=VSS}
N -200 970 -200 990 {lab=n2}
N -200 1050 -200 1070 {lab=n3}
N -240 1020 -220 1020 {lab=VSS}
N -200 1070 -200 1090 {lab=n3}
N -200 1150 -200 1170 {lab=IN}
N -240 1120 -220 1120 {lab=VSS}
N 80 770 80 790 {lab=FB}
N 80 850 80 870 {lab=n4}
N 40 820 60 820 {lab=VSS}
N 80 870 80 890 {lab=n4}
N 80 950 80 970 {lab=n5}
N 40 920 60 920 {lab=VSS}
N 80 970 80 990 {lab=n5}
N 80 1050 80 1070 {lab=n6}
N 40 1020 60 1020 {lab=VSS}
N 80 1070 80 1090 {lab=n6}
N 80 1150 80 1170 {lab=IN}
N 40 1120 60 1120 {lab=VSS}
N 460 880 480 880 {lab=VSS}
N 520 830 520 850 {lab=VSS}
N 520 910 520 930 {lab=VSS}
N 520 880 620 880 {lab=VSS}
N 740 880 760 880 {lab=VDD}
N 800 830 800 850 {lab=VDD}
N 800 910 800 930 {lab=VDD}
N 800 880 900 880 {lab=VDD}
N 1020 880 1040 880 {lab=VDD}
N 1080 830 1080 850 {lab=VDD}
N 1080 910 1080 930 {lab=VDD}
N 1080 880 1180 880 {lab=VDD}
N 1300 880 1320 880 {lab=TAIL}
N 1360 830 1360 850 {lab=TAIL}
N 1360 910 1360 930 {lab=TAIL}
N 1360 880 1460 880 {lab=TAIL}
N 1580 880 1600 880 {lab=VSS}
N 1640 830 1640 850 {lab=VSS}
N 1640 910 1640 930 {lab=VSS}
N 1640 880 1740 880 {lab=VSS}
N 1860 880 1880 880 {lab=VSS}
N 1920 830 1920 850 {lab=VSS}
N 1920 910 1920 930 {lab=VSS}
N 1920 880 2020 880 {lab=VSS}
N 2140 880 2160 880 {lab=RS}
N 2200 830 2200 850 {lab=RS}
N 2200 910 2200 930 {lab=RS}
N 2200 880 2300 880 {lab=VSS}
N 2420 880 2440 880 {lab=VDD}
N 2480 830 2480 850 {lab=VDD}
N 2480 910 2480 930 {lab=VDD}
N 2480 880 2580 880 {lab=VDD}
N 2700 880 2720 880 {lab=VSS}
N 2760 830 2760 850 {lab=VSS}
N 2760 910 2760 930 {lab=VSS}
N 2760 880 2860 880 {lab=VSS}
N 2980 880 3000 880 {lab=OUT}
N 3040 830 3040 850 {lab=OUT}
N 3040 910 3040 930 {lab=OUT}
N 3040 880 3140 880 {lab=VSS}
N 500 1150 500 1170 {lab=VSS}
N 500 1230 500 1250 {lab=VSS}
N 460 1200 480 1200 {lab=VSS}
N 720 1150 720 1170 {lab=VSS}
N 720 1230 720 1250 {lab=VSS}
N 680 1200 700 1200 {lab=VSS}
N 940 1150 940 1170 {lab=VSS}
N 940 1230 940 1250 {lab=VSS}
N 900 1200 920 1200 {lab=VSS}
N 1160 1150 1160 1170 {lab=VSS}
N 1160 1230 1160 1250 {lab=VSS}
N 1120 1200 1140 1200 {lab=VSS}
N 1380 1150 1380 1170 {lab=VSS}
N 1380 1230 1380 1250 {lab=VSS}
N 1340 1200 1360 1200 {lab=VSS}
N 500 1310 500 1330 {lab=VSS}
N 500 1390 500 1410 {lab=VSS}
N 460 1360 480 1360 {lab=VSS}
N 720 1310 720 1330 {lab=VSS}
N 720 1390 720 1410 {lab=VSS}
N 680 1360 700 1360 {lab=VSS}
N 940 1310 940 1330 {lab=VSS}
N 940 1390 940 1410 {lab=VSS}
N 900 1360 920 1360 {lab=VSS}
N 1160 1310 1160 1330 {lab=VSS}
N 1160 1390 1160 1410 {lab=VSS}
N 1120 1360 1140 1360 {lab=VSS}
N 1380 1310 1380 1330 {lab=VSS}
N 1380 1390 1380 1410 {lab=VSS}
N 1340 1360 1360 1360 {lab=VSS}
C {iopin.sym} -700 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -80 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -40 0 0 {name=p3 lab=IN}
C {opin.sym} -700 0 0 0 {name=p4 lab=OUT}
C {ipin.sym} -700 40 0 0 {name=p5 lab=FB}
C {sky130_fd_pr/nfet_01v8.sym} 60 420 0 0 {name=MN0
W=20
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 420 0 0 {name=l1 sig_type=std_logic lab=NB}
C {lab_pin.sym} 80 370 0 1 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} 80 470 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 420 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 340 420 0 0 {name=MN1
W=20
L=0.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 300 420 0 0 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} 360 370 0 1 {name=l6 sig_type=std_logic lab=SU}
C {lab_pin.sym} 360 470 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 420 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 420 0 0 {name=MN2
W=40
L=0.5
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 420 0 0 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 640 370 0 1 {name=l10 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 640 470 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 420 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 420 0 0 {name=MK
W=160
L=0.5
nf=32
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 420 0 0 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 920 370 0 1 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 470 0 1 {name=l15 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1020 420 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1240 420 2 1 {name=RB
W=1.41
L=4
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1240 370 0 1 {name=l17 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1240 470 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 420 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 60 60 0 0 {name=MP0
W=4
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 60 0 0 {name=l20 sig_type=std_logic lab=PB}
C {lab_pin.sym} 80 10 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 110 0 1 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 180 60 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 340 60 0 0 {name=MP1
W=4
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 300 60 0 0 {name=l24 sig_type=std_logic lab=PB}
C {lab_pin.sym} 360 10 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 110 0 1 {name=l26 sig_type=std_logic lab=NB}
C {lab_pin.sym} 460 60 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 60 0 0 {name=SP
W=0.42
L=20
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 60 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 10 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 110 0 1 {name=l30 sig_type=std_logic lab=SU}
C {lab_pin.sym} 740 60 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=ST
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 60 0 0 {name=l32 sig_type=std_logic lab=SU}
C {lab_pin.sym} 920 10 0 1 {name=l33 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 110 0 1 {name=l34 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1020 60 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1520 -80 2 1 {name=RF1
W=0.35
L=13
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 -130 0 1 {name=l36 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1520 -30 0 1 {name=l37 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1480 -80 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1520 20 2 1 {name=RF2
W=0.35
L=13
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 70 0 1 {name=l39 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1480 20 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1520 120 2 1 {name=RF3
W=0.35
L=13
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 170 0 1 {name=l41 sig_type=std_logic lab=f3}
C {lab_pin.sym} 1480 120 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1520 220 2 1 {name=RF4
W=0.35
L=13
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1520 270 0 1 {name=l43 sig_type=std_logic lab=PF}
C {lab_pin.sym} 1480 220 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 60 0 0 {name=CP1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1720 10 0 1 {name=l45 sig_type=std_logic lab=PF}
C {lab_pin.sym} 1720 110 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 60 0 0 {name=CP2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 10 0 1 {name=l47 sig_type=std_logic lab=PF}
C {lab_pin.sym} 1920 110 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 60 0 0 {name=CP3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 2120 10 0 1 {name=l49 sig_type=std_logic lab=PF}
C {lab_pin.sym} 2120 110 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 60 0 0 {name=CP4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 10 0 1 {name=l51 sig_type=std_logic lab=PF}
C {lab_pin.sym} 2320 110 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 420 0 0 {name=MR
W=32
L=2
nf=16
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 420 0 0 {name=l53 sig_type=std_logic lab=PF}
C {lab_pin.sym} 1740 370 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 470 0 1 {name=l55 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1840 420 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 2060 420 2 1 {name=RR
W=2.85
L=3
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2060 370 0 1 {name=l57 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2060 470 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 420 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 420 0 0 {name=CR1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 2260 370 0 1 {name=l60 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2260 470 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 420 0 0 {name=CR2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 2460 370 0 1 {name=l62 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2460 470 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2820 60 0 0 {name=MQ0
W=20
L=0.5
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2780 60 0 0 {name=l64 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 2840 10 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2840 110 0 1 {name=l66 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 2940 60 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 60 0 0 {name=MQ1
W=120
L=0.5
nf=12
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3060 60 0 0 {name=l68 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 3120 10 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 110 0 1 {name=l70 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 3220 60 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3380 60 0 0 {name=MQ2
W=360
L=0.5
nf=36
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3340 60 0 0 {name=l72 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 3400 10 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3400 110 0 1 {name=l74 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3500 60 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3660 60 0 0 {name=MQ3
W=20
L=0.5
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 60 0 0 {name=l76 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 3680 10 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3680 110 0 1 {name=l78 sig_type=std_logic lab=NS}
C {lab_pin.sym} 3780 60 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4040 60 0 0 {name=MA
W=400
L=0.5
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4000 60 0 0 {name=l80 sig_type=std_logic lab=IN}
C {lab_pin.sym} 4060 10 0 1 {name=l81 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 4060 110 0 1 {name=l82 sig_type=std_logic lab=DA}
C {lab_pin.sym} 4160 60 0 1 {name=l83 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 4320 60 0 0 {name=MB
W=400
L=0.5
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4280 60 0 0 {name=l84 sig_type=std_logic lab=REF}
C {lab_pin.sym} 4340 10 0 1 {name=l85 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 4340 110 0 1 {name=l86 sig_type=std_logic lab=X1}
C {lab_pin.sym} 4440 60 0 1 {name=l87 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 4040 420 0 0 {name=ML0
W=12
L=1.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4000 420 0 0 {name=l88 sig_type=std_logic lab=DA}
C {lab_pin.sym} 4060 370 0 1 {name=l89 sig_type=std_logic lab=DA}
C {lab_pin.sym} 4060 470 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4160 420 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4320 420 0 0 {name=ML1
W=12
L=1.5
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4280 420 0 0 {name=l92 sig_type=std_logic lab=DA}
C {lab_pin.sym} 4340 370 0 1 {name=l93 sig_type=std_logic lab=X1}
C {lab_pin.sym} 4340 470 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4440 420 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4760 420 0 0 {name=M2
W=96
L=0.5
nf=24
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4720 420 0 0 {name=l96 sig_type=std_logic lab=X1}
C {lab_pin.sym} 4780 370 0 1 {name=l97 sig_type=std_logic lab=Y}
C {lab_pin.sym} 4780 470 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4880 420 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 60 0 0 {name=CC model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 10 0 1 {name=l100 sig_type=std_logic lab=Y}
C {lab_pin.sym} 4800 110 0 1 {name=l101 sig_type=std_logic lab=X1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5440 60 0 0 {name=CF1 model=cap_mim_m3_1 W=8.615 L=8.615 MF=1 spiceprefix=X}
C {lab_pin.sym} 5440 10 0 1 {name=l102 sig_type=std_logic lab=Y}
C {lab_pin.sym} 5440 110 0 1 {name=l103 sig_type=std_logic lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5640 60 0 0 {name=CF2 model=cap_mim_m3_1 W=8.615 L=8.615 MF=1 spiceprefix=X}
C {lab_pin.sym} 5640 10 0 1 {name=l104 sig_type=std_logic lab=Y}
C {lab_pin.sym} 5640 110 0 1 {name=l105 sig_type=std_logic lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5840 60 0 0 {name=CF3 model=cap_mim_m3_1 W=8.615 L=8.615 MF=1 spiceprefix=X}
C {lab_pin.sym} 5840 10 0 1 {name=l106 sig_type=std_logic lab=Y}
C {lab_pin.sym} 5840 110 0 1 {name=l107 sig_type=std_logic lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6040 60 0 0 {name=CF4 model=cap_mim_m3_1 W=8.615 L=8.615 MF=1 spiceprefix=X}
C {lab_pin.sym} 6040 10 0 1 {name=l108 sig_type=std_logic lab=Y}
C {lab_pin.sym} 6040 110 0 1 {name=l109 sig_type=std_logic lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6240 60 0 0 {name=CF5 model=cap_mim_m3_1 W=8.615 L=8.615 MF=1 spiceprefix=X}
C {lab_pin.sym} 6240 10 0 1 {name=l110 sig_type=std_logic lab=Y}
C {lab_pin.sym} 6240 110 0 1 {name=l111 sig_type=std_logic lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6440 60 0 0 {name=CF6 model=cap_mim_m3_1 W=8.615 L=8.615 MF=1 spiceprefix=X}
C {lab_pin.sym} 6440 10 0 1 {name=l112 sig_type=std_logic lab=Y}
C {lab_pin.sym} 6440 110 0 1 {name=l113 sig_type=std_logic lab=IN}
C {sky130_fd_pr/nfet_01v8.sym} 6740 60 0 0 {name=MF
W=200
L=0.5
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6700 60 0 0 {name=l114 sig_type=std_logic lab=Y}
C {lab_pin.sym} 6760 10 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6760 110 0 1 {name=l116 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 6860 60 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6740 420 0 0 {name=MS0
W=16
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6700 420 0 0 {name=l118 sig_type=std_logic lab=NS}
C {lab_pin.sym} 6760 370 0 1 {name=l119 sig_type=std_logic lab=NS}
C {lab_pin.sym} 6760 470 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6860 420 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7020 420 0 0 {name=MS1
W=48
L=1
nf=6
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 6980 420 0 0 {name=l122 sig_type=std_logic lab=NS}
C {lab_pin.sym} 7040 370 0 1 {name=l123 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 7040 470 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7140 420 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} -200 820 2 1 {name=R1
W=1.41
L=6.52
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 770 0 1 {name=l126 sig_type=std_logic lab=FB}
C {lab_pin.sym} -200 870 0 1 {name=l127 sig_type=std_logic lab=n1}
C {lab_pin.sym} -240 820 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} -200 920 2 1 {name=R2
W=1.41
L=6.52
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 970 0 1 {name=l129 sig_type=std_logic lab=n2}
C {lab_pin.sym} -240 920 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} -200 1020 2 1 {name=R3
W=1.41
L=6.52
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 1070 0 1 {name=l131 sig_type=std_logic lab=n3}
C {lab_pin.sym} -240 1020 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} -200 1120 2 1 {name=R4
W=1.41
L=6.52
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -200 1170 0 1 {name=l133 sig_type=std_logic lab=IN}
C {lab_pin.sym} -240 1120 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 80 820 2 1 {name=R5
W=1.41
L=6.52
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 80 770 0 1 {name=l135 sig_type=std_logic lab=FB}
C {lab_pin.sym} 80 870 0 1 {name=l136 sig_type=std_logic lab=n4}
C {lab_pin.sym} 40 820 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 80 920 2 1 {name=R6
W=1.41
L=6.52
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 80 970 0 1 {name=l138 sig_type=std_logic lab=n5}
C {lab_pin.sym} 40 920 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 80 1020 2 1 {name=R7
W=1.41
L=6.52
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 80 1070 0 1 {name=l140 sig_type=std_logic lab=n6}
C {lab_pin.sym} 40 1020 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 80 1120 2 1 {name=R8
W=1.41
L=6.52
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 80 1170 0 1 {name=l142 sig_type=std_logic lab=IN}
C {lab_pin.sym} 40 1120 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 880 0 0 {name=DN1
W=10
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 460 880 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 830 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 930 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 880 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 880 0 0 {name=DP1
W=4
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 880 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 830 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 930 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 880 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1060 880 0 0 {name=DQ1
W=20
L=0.5
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 880 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 830 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 930 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 880 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1340 880 0 0 {name=DA1
W=100
L=0.5
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1300 880 0 0 {name=l156 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1360 830 0 1 {name=l157 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1360 930 0 1 {name=l158 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1460 880 0 1 {name=l159 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 1620 880 0 0 {name=DL1
W=6
L=1.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1580 880 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 830 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 930 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 880 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 880 0 0 {name=DS1
W=16
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1860 880 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 830 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 930 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 880 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2180 880 0 0 {name=DK1
W=10
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2140 880 0 0 {name=l168 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2200 830 0 1 {name=l169 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2200 930 0 1 {name=l170 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2300 880 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2460 880 0 0 {name=DMR1
W=4
L=2
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 880 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 830 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 930 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 880 0 1 {name=l175 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2740 880 0 0 {name=DM1
W=8
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2700 880 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2760 830 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2760 930 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2860 880 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3020 880 0 0 {name=DF1
W=25
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2980 880 0 0 {name=l180 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3040 830 0 1 {name=l181 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3040 930 0 1 {name=l182 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3140 880 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 500 1200 2 1 {name=DR1
W=1.41
L=6.52
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 1150 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1250 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1200 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 720 1200 2 1 {name=DR2
W=1.41
L=6.52
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 1150 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1250 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1200 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 940 1200 2 1 {name=DR3
W=1.41
L=6.52
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 940 1150 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1250 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1200 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1160 1200 2 1 {name=DR4
W=1.41
L=6.52
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 1150 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 1250 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1200 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 1200 2 1 {name=DRB1
W=1.41
L=4
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1380 1150 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1250 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1200 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 500 1360 2 1 {name=DRB2
W=1.41
L=4
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 1310 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 1410 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1360 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 720 1360 2 1 {name=DRF1
W=0.35
L=13
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 1310 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1410 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1360 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 940 1360 2 1 {name=DRF2
W=0.35
L=13
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 940 1310 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1410 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1360 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1160 1360 2 1 {name=DRR1
W=2.85
L=3
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1160 1310 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 1410 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1360 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1380 1360 2 1 {name=DRR2
W=2.85
L=3
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1380 1310 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1410 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1360 0 0 {name=l213 sig_type=std_logic lab=VSS}
