v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD33}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VDD12}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=TEST}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=DETB}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=HEND}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=TOUT}
C {devices/opin.sym} -400 -160 0 0 {name=p9 lab=QG}
C {devices/opin.sym} -400 -130 0 0 {name=p10 lab=ARM}
C {devices/opin.sym} -400 -100 0 0 {name=p11 lab=KEN}
C {devices/opin.sym} -400 -70 0 0 {name=p12 lab=RCH}
C {devices/opin.sym} -400 -40 0 0 {name=p13 lab=PD33}
C {devices/opin.sym} -400 -10 0 0 {name=p14 lab=PD33B}
C {devices/opin.sym} -400 20 0 0 {name=p15 lab=TEST33}
C {devices/opin.sym} -400 50 0 0 {name=p16 lab=PULSE}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1.2 V complement for the shifter} 70 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=PDB12}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD12}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD12}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.2 V complement for the shifter} 490 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=PDB12}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shifter latch, weak against 1.08 V gate drive} 910 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 30 0 1 {name=l9 lab=PDLA}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=PDLB}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l11 lab=VDD33}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MP3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shifter latch, weak against 1.08 V gate drive} 1330 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l13 lab=PDLB}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=PDLA}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l15 lab=VDD33}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MN2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shifter pull-down at 1.08 V gate drive} 1750 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=PDLA}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=PD}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MN3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shifter pull-down at 1.08 V gate drive} 70 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 190 0 1 {name=l21 lab=PDLB}
C {devices/lab_pin.sym} -20 220 0 0 {name=l22 lab=PDB12}
C {devices/lab_pin.sym} 20 250 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 220 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {damps the gate kick of the pull-down} 490 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 190 0 1 {name=l25 lab=PDLA}
C {devices/lab_pin.sym} 420 250 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 220 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {damps the gate kick of the pull-down} 910 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 190 0 1 {name=l27 lab=PDLB}
C {devices/lab_pin.sym} 840 250 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 220 0 0 {name=MP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shifter output buffer} 1330 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l29 lab=PD33}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l30 lab=PDLA}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l31 lab=VDD33}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l32 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 220 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shifter output buffer} 1750 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l33 lab=PD33}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l34 lab=PDLA}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MP5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shifter output buffer} 70 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 470 0 1 {name=l37 lab=PD33B}
C {devices/lab_pin.sym} -20 440 0 0 {name=l38 lab=PDLB}
C {devices/lab_pin.sym} 20 410 0 1 {name=l39 lab=VDD33}
C {devices/lab_pin.sym} 20 440 0 1 {name=l40 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 440 0 0 {name=MN5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shifter output buffer} 490 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 410 0 1 {name=l41 lab=PD33B}
C {devices/lab_pin.sym} 400 440 0 0 {name=l42 lab=PDLB}
C {devices/lab_pin.sym} 440 470 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 440 440 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 440 0 0 {name=MP6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1.2 V complement for the shifter} 910 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 470 0 1 {name=l45 lab=TESTB12}
C {devices/lab_pin.sym} 820 440 0 0 {name=l46 lab=TEST}
C {devices/lab_pin.sym} 860 410 0 1 {name=l47 lab=VDD12}
C {devices/lab_pin.sym} 860 440 0 1 {name=l48 lab=VDD12}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 440 0 0 {name=MN6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.2 V complement for the shifter} 1330 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l49 lab=TESTB12}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l50 lab=TEST}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 440 0 0 {name=MP7 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shifter latch, weak against 1.08 V gate drive} 1750 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l53 lab=TSLA}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l54 lab=TSLB}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l55 lab=VDD33}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l56 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MP8 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shifter latch, weak against 1.08 V gate drive} 70 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 690 0 1 {name=l57 lab=TSLB}
C {devices/lab_pin.sym} -20 660 0 0 {name=l58 lab=TSLA}
C {devices/lab_pin.sym} 20 630 0 1 {name=l59 lab=VDD33}
C {devices/lab_pin.sym} 20 660 0 1 {name=l60 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 660 0 0 {name=MN7 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shifter pull-down at 1.08 V gate drive} 490 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 630 0 1 {name=l61 lab=TSLA}
C {devices/lab_pin.sym} 400 660 0 0 {name=l62 lab=TEST}
C {devices/lab_pin.sym} 440 690 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 440 660 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 660 0 0 {name=MN8 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shifter pull-down at 1.08 V gate drive} 910 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 630 0 1 {name=l65 lab=TSLB}
C {devices/lab_pin.sym} 820 660 0 0 {name=l66 lab=TESTB12}
C {devices/lab_pin.sym} 860 690 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 860 660 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 660 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
T {damps the gate kick of the pull-down} 1330 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l69 lab=TSLA}
C {devices/lab_pin.sym} 1260 690 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 660 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
T {damps the gate kick of the pull-down} 1750 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 630 0 1 {name=l71 lab=TSLB}
C {devices/lab_pin.sym} 1680 690 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MP9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shifter output buffer} 70 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 910 0 1 {name=l73 lab=TEST33}
C {devices/lab_pin.sym} -20 880 0 0 {name=l74 lab=TSLA}
C {devices/lab_pin.sym} 20 850 0 1 {name=l75 lab=VDD33}
C {devices/lab_pin.sym} 20 880 0 1 {name=l76 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 880 0 0 {name=MN9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shifter output buffer} 490 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 850 0 1 {name=l77 lab=TEST33}
C {devices/lab_pin.sym} 400 880 0 0 {name=l78 lab=TSLA}
C {devices/lab_pin.sym} 440 910 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 440 880 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 880 0 0 {name=MP10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sleep: holds the wake ramp at VDD33} 910 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 910 0 1 {name=l81 lab=WAKE}
C {devices/lab_pin.sym} 820 880 0 0 {name=l82 lab=PD33B}
C {devices/lab_pin.sym} 860 850 0 1 {name=l83 lab=VDD33}
C {devices/lab_pin.sym} 860 880 0 1 {name=l84 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 880 0 0 {name=MN10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {starts the wake ramp} 1330 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l85 lab=WAKEFOOT}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l86 lab=PD33B}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/rppd.sym} 1680 880 0 0 {name=R1 w=0.5u l=290u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {rppd, 150 kOhm: spreads 10 percent where rhigh spreads 2x} 1750 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 850 0 1 {name=l89 lab=WAKE}
C {devices/lab_pin.sym} 1680 910 0 1 {name=l90 lab=WAKEFOOT}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {490 fF to VDD33: 78 ns nominal with 150 kOhm, and WAKE rises with the rail, so a power-up with PD low starts as a wake-up} 70 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l91 lab=WAKE}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l92 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1100 0 0 {name=MP11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wake trip} 490 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l93 lab=stp_1}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l94 lab=WAKE}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l95 lab=VDD33}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l96 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1100 0 0 {name=MP12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wake trip} 910 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l97 lab=AWAKE}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l98 lab=WAKE}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l99 lab=stp_1}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l100 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1100 0 0 {name=MN11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wake trip} 1330 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l101 lab=AWAKE}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l102 lab=WAKE}
C {devices/lab_pin.sym} 1280 1130 0 1 {name=l103 lab=stn_1}
C {devices/lab_pin.sym} 1280 1100 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1100 0 0 {name=MN12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wake trip} 1750 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l105 lab=stn_1}
C {devices/lab_pin.sym} 1660 1100 0 0 {name=l106 lab=WAKE}
C {devices/lab_pin.sym} 1700 1130 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1700 1100 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hysteresis wake trip} 70 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l109 lab=VDD33}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l110 lab=AWAKE}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l111 lab=stn_1}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1320 0 0 {name=MP13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hysteresis wake trip} 490 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1350 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l114 lab=AWAKE}
C {devices/lab_pin.sym} 440 1290 0 1 {name=l115 lab=stp_1}
C {devices/lab_pin.sym} 440 1320 0 1 {name=l116 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1320 0 0 {name=MP14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {force while asleep or waking} 910 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1350 0 1 {name=l117 lab=FORCE}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l118 lab=PD33B}
C {devices/lab_pin.sym} 860 1290 0 1 {name=l119 lab=VDD33}
C {devices/lab_pin.sym} 860 1320 0 1 {name=l120 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1320 0 0 {name=MP15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {force while asleep or waking} 1330 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1350 0 1 {name=l121 lab=FORCE}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=l122 lab=AWAKE}
C {devices/lab_pin.sym} 1280 1290 0 1 {name=l123 lab=VDD33}
C {devices/lab_pin.sym} 1280 1320 0 1 {name=l124 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1320 0 0 {name=MN14 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds FORCE low against the ARMI edge} 1750 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1290 0 1 {name=l125 lab=FORCE}
C {devices/lab_pin.sym} 1660 1320 0 0 {name=l126 lab=PD33B}
C {devices/lab_pin.sym} 1700 1350 0 1 {name=l127 lab=nand_1}
C {devices/lab_pin.sym} 1700 1320 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=MN15 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds FORCE low against the ARMI edge} 70 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l129 lab=nand_1}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l130 lab=AWAKE}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1540 0 0 {name=MP16 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the QG force and reset gating} 490 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l133 lab=FORCEB}
C {devices/lab_pin.sym} 400 1540 0 0 {name=l134 lab=FORCE}
C {devices/lab_pin.sym} 440 1510 0 1 {name=l135 lab=VDD33}
C {devices/lab_pin.sym} 440 1540 0 1 {name=l136 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1540 0 0 {name=MN16 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives the QG force and reset gating} 910 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1510 0 1 {name=l137 lab=FORCEB}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l138 lab=FORCE}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1540 0 0 {name=MP17 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {the one gate on DETB beside the pull-up} 1330 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l141 lab=DET}
C {devices/lab_pin.sym} 1240 1540 0 0 {name=l142 lab=DETB}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l143 lab=VDD33}
C {devices/lab_pin.sym} 1280 1540 0 1 {name=l144 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1540 0 0 {name=MN17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {the one gate on DETB beside the pull-up} 1750 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1510 0 1 {name=l145 lab=DET}
C {devices/lab_pin.sym} 1660 1540 0 0 {name=l146 lab=DETB}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1700 1540 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MP18 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {DETH drives the clear gates and must not overshoot on their edges} 70 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l149 lab=DETH}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l150 lab=DET}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l151 lab=VDD33}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l152 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1760 0 0 {name=MN18 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {DETH drives the clear gates and must not overshoot on their edges} 490 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1730 0 1 {name=l153 lab=DETH}
C {devices/lab_pin.sym} 400 1760 0 0 {name=l154 lab=DET}
C {devices/lab_pin.sym} 440 1790 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 440 1760 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1760 0 0 {name=MP19 l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ARM switch: 3x the DETB device, so it drops little} 910 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1790 0 1 {name=l157 lab=QARM}
C {devices/lab_pin.sym} 820 1760 0 0 {name=l158 lab=ARMB}
C {devices/lab_pin.sym} 860 1730 0 1 {name=l159 lab=VDD33}
C {devices/lab_pin.sym} 860 1760 0 1 {name=l160 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1760 0 0 {name=MP20 l=0.45u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {QG pull-up: 0.3 pF to half swing in 0.25 ns, DETB load under 60 fF} 1330 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1790 0 1 {name=l161 lab=QG}
C {devices/lab_pin.sym} 1240 1760 0 0 {name=l162 lab=DETB}
C {devices/lab_pin.sym} 1280 1730 0 1 {name=l163 lab=QARM}
C {devices/lab_pin.sym} 1280 1760 0 1 {name=l164 lab=QARM}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1760 0 0 {name=MP21 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sleep and wake force} 1750 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1790 0 1 {name=l165 lab=QG}
C {devices/lab_pin.sym} 1660 1760 0 0 {name=l166 lab=FORCEB}
C {devices/lab_pin.sym} 1700 1730 0 1 {name=l167 lab=VDD33}
C {devices/lab_pin.sym} 1700 1760 0 1 {name=l168 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1980 0 0 {name=MN19 l=0.45u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hold-off end: 0.3 pF down in 0.2 ns} 70 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l169 lab=QG}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l170 lab=HEND}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l171 lab=QRST}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1980 0 0 {name=MN20 l=0.45u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reset blocked while forced} 490 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1950 0 1 {name=l173 lab=QRST}
C {devices/lab_pin.sym} 400 1980 0 0 {name=l174 lab=FORCEB}
C {devices/lab_pin.sym} 440 2010 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 440 1980 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1980 0 0 {name=MP22 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {QG keeper and logic copy} 910 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 2010 0 1 {name=l177 lab=QGB}
C {devices/lab_pin.sym} 820 1980 0 0 {name=l178 lab=QG}
C {devices/lab_pin.sym} 860 1950 0 1 {name=l179 lab=VDD33}
C {devices/lab_pin.sym} 860 1980 0 1 {name=l180 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1980 0 0 {name=MN21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {QG keeper and logic copy} 1330 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l181 lab=QGB}
C {devices/lab_pin.sym} 1240 1980 0 0 {name=l182 lab=QG}
C {devices/lab_pin.sym} 1280 2010 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1280 1980 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1980 0 0 {name=MP23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeper, also returns QG to VDD33 after the ARM switch kick} 1750 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 2010 0 1 {name=l185 lab=QG}
C {devices/lab_pin.sym} 1660 1980 0 0 {name=l186 lab=QGB}
C {devices/lab_pin.sym} 1700 1950 0 1 {name=l187 lab=VDD33}
C {devices/lab_pin.sym} 1700 1980 0 1 {name=l188 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MN22 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak keeper, loses to the set and reset} 70 2160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l189 lab=QG}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l190 lab=QGB}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 2200 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
T {QG wire to the quench stack and inject} 490 2160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l193 lab=QG}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2200 0 0 {name=MP24 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {QG high} 910 2160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 2230 0 1 {name=l195 lab=QGH}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l196 lab=QGB}
C {devices/lab_pin.sym} 860 2170 0 1 {name=l197 lab=VDD33}
C {devices/lab_pin.sym} 860 2200 0 1 {name=l198 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2200 0 0 {name=MN23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {QG high} 1330 2160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 2170 0 1 {name=l199 lab=QGH}
C {devices/lab_pin.sym} 1240 2200 0 0 {name=l200 lab=QGB}
C {devices/lab_pin.sym} 1280 2230 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 1280 2200 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2200 0 0 {name=MP25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {skewed low: break-before-make waits for QG under 1.2 V} 1750 2160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 2230 0 1 {name=l203 lab=QGLOWB}
C {devices/lab_pin.sym} 1660 2200 0 0 {name=l204 lab=QG}
C {devices/lab_pin.sym} 1700 2170 0 1 {name=l205 lab=VDD33}
C {devices/lab_pin.sym} 1700 2200 0 1 {name=l206 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2420 0 0 {name=MN24 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {skewed low: break-before-make waits for QG under 1.2 V} 70 2380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l207 lab=QGLOWB}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l208 lab=QG}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2420 0 0 {name=MP26 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds QGNOTLOW against the RCHI edge} 490 2380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 2450 0 1 {name=l211 lab=QGNOTLOW}
C {devices/lab_pin.sym} 400 2420 0 0 {name=l212 lab=QGLOWB}
C {devices/lab_pin.sym} 440 2390 0 1 {name=l213 lab=VDD33}
C {devices/lab_pin.sym} 440 2420 0 1 {name=l214 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2420 0 0 {name=MN25 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds QGNOTLOW against the RCHI edge} 910 2380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 2390 0 1 {name=l215 lab=QGNOTLOW}
C {devices/lab_pin.sym} 820 2420 0 0 {name=l216 lab=QGLOWB}
C {devices/lab_pin.sym} 860 2450 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 860 2420 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2420 0 0 {name=MP27 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cycle latch} 1330 2380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 2450 0 1 {name=l219 lab=nor_1}
C {devices/lab_pin.sym} 1240 2420 0 0 {name=l220 lab=CLR}
C {devices/lab_pin.sym} 1280 2390 0 1 {name=l221 lab=VDD33}
C {devices/lab_pin.sym} 1280 2420 0 1 {name=l222 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2420 0 0 {name=MP28 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cycle latch} 1750 2380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 2450 0 1 {name=l223 lab=CYC}
C {devices/lab_pin.sym} 1660 2420 0 0 {name=l224 lab=CYCB}
C {devices/lab_pin.sym} 1700 2390 0 1 {name=l225 lab=nor_1}
C {devices/lab_pin.sym} 1700 2420 0 1 {name=l226 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2640 0 0 {name=MN26 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cycle clear, on the path from DETB to the end of RCH} 70 2600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l227 lab=CYC}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l228 lab=CLR}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l229 lab=VSS}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2640 0 0 {name=MN27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cycle latch} 490 2600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 2610 0 1 {name=l231 lab=CYC}
C {devices/lab_pin.sym} 400 2640 0 0 {name=l232 lab=CYCB}
C {devices/lab_pin.sym} 440 2670 0 1 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 440 2640 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2640 0 0 {name=MP29 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cycle latch: CYCB rise is on the path from DETB to the end of RCH} 910 2600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 2670 0 1 {name=l235 lab=nor_2}
C {devices/lab_pin.sym} 820 2640 0 0 {name=l236 lab=QGH}
C {devices/lab_pin.sym} 860 2610 0 1 {name=l237 lab=VDD33}
C {devices/lab_pin.sym} 860 2640 0 1 {name=l238 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2640 0 0 {name=MP30 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cycle latch: CYCB rise is on the path from DETB to the end of RCH} 1330 2600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 2670 0 1 {name=l239 lab=CYCB}
C {devices/lab_pin.sym} 1240 2640 0 0 {name=l240 lab=CYC}
C {devices/lab_pin.sym} 1280 2610 0 1 {name=l241 lab=nor_2}
C {devices/lab_pin.sym} 1280 2640 0 1 {name=l242 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2640 0 0 {name=MN28 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cycle latch} 1750 2600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 2610 0 1 {name=l243 lab=CYCB}
C {devices/lab_pin.sym} 1660 2640 0 0 {name=l244 lab=QGH}
C {devices/lab_pin.sym} 1700 2670 0 1 {name=l245 lab=VSS}
C {devices/lab_pin.sym} 1700 2640 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2860 0 0 {name=MN29 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cycle latch} 70 2820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l247 lab=CYCB}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l248 lab=CYC}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l249 lab=VSS}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2860 0 0 {name=MP31 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RCH after QG is low} 490 2820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 2890 0 1 {name=l251 lab=nor_3}
C {devices/lab_pin.sym} 400 2860 0 0 {name=l252 lab=CYCB}
C {devices/lab_pin.sym} 440 2830 0 1 {name=l253 lab=VDD33}
C {devices/lab_pin.sym} 440 2860 0 1 {name=l254 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2860 0 0 {name=MP32 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RCH after QG is low} 910 2820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 2890 0 1 {name=l255 lab=RCHI}
C {devices/lab_pin.sym} 820 2860 0 0 {name=l256 lab=QGNOTLOW}
C {devices/lab_pin.sym} 860 2830 0 1 {name=l257 lab=nor_3}
C {devices/lab_pin.sym} 860 2860 0 1 {name=l258 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2860 0 0 {name=MN30 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RCH end: on the path from DETB to the end of RCH} 1330 2820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 2830 0 1 {name=l259 lab=RCHI}
C {devices/lab_pin.sym} 1240 2860 0 0 {name=l260 lab=CYCB}
C {devices/lab_pin.sym} 1280 2890 0 1 {name=l261 lab=VSS}
C {devices/lab_pin.sym} 1280 2860 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2860 0 0 {name=MN31 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RCH after QG is low} 1750 2820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 2830 0 1 {name=l263 lab=RCHI}
C {devices/lab_pin.sym} 1660 2860 0 0 {name=l264 lab=QGNOTLOW}
C {devices/lab_pin.sym} 1700 2890 0 1 {name=l265 lab=VSS}
C {devices/lab_pin.sym} 1700 2860 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3080 0 0 {name=MP33 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RCH buffer} 70 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 3110 0 1 {name=l267 lab=RCHN}
C {devices/lab_pin.sym} -20 3080 0 0 {name=l268 lab=RCHI}
C {devices/lab_pin.sym} 20 3050 0 1 {name=l269 lab=VDD33}
C {devices/lab_pin.sym} 20 3080 0 1 {name=l270 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3080 0 0 {name=MN32 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RCH buffer} 490 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 3050 0 1 {name=l271 lab=RCHN}
C {devices/lab_pin.sym} 400 3080 0 0 {name=l272 lab=RCHI}
C {devices/lab_pin.sym} 440 3110 0 1 {name=l273 lab=VSS}
C {devices/lab_pin.sym} 440 3080 0 1 {name=l274 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3080 0 0 {name=MP34 l=0.45u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the RG shifter, its 20 um pull-down and the time-out} 910 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 3110 0 1 {name=l275 lab=RCH}
C {devices/lab_pin.sym} 820 3080 0 0 {name=l276 lab=RCHN}
C {devices/lab_pin.sym} 860 3050 0 1 {name=l277 lab=VDD33}
C {devices/lab_pin.sym} 860 3080 0 1 {name=l278 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3080 0 0 {name=MN33 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives the RG shifter, its 20 um pull-down and the time-out} 1330 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 3050 0 1 {name=l279 lab=RCH}
C {devices/lab_pin.sym} 1240 3080 0 0 {name=l280 lab=RCHN}
C {devices/lab_pin.sym} 1280 3110 0 1 {name=l281 lab=VSS}
C {devices/lab_pin.sym} 1280 3080 0 1 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3080 0 0 {name=MN34 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RCH ends on DETB high or the time-out} 1750 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 3050 0 1 {name=l283 lab=CLRB}
C {devices/lab_pin.sym} 1660 3080 0 0 {name=l284 lab=DETH}
C {devices/lab_pin.sym} 1700 3110 0 1 {name=l285 lab=oai_n1}
C {devices/lab_pin.sym} 1700 3080 0 1 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3300 0 0 {name=MN35 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {time-out clear, not timed: small to couple little between TOUT and CLRB} 70 3260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l287 lab=CLRB}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l288 lab=TOUT}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l289 lab=oai_n1}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3300 0 0 {name=MN36 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RCH ends on DETB high or the time-out} 490 3260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 3270 0 1 {name=l291 lab=oai_n1}
C {devices/lab_pin.sym} 400 3300 0 0 {name=l292 lab=RCHI}
C {devices/lab_pin.sym} 440 3330 0 1 {name=l293 lab=oai_n2}
C {devices/lab_pin.sym} 440 3300 0 1 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3300 0 0 {name=MP35 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clear release, not timed: small to couple little between TOUT, DETH and CLRB} 910 3260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 3330 0 1 {name=l295 lab=oai_p1}
C {devices/lab_pin.sym} 820 3300 0 0 {name=l296 lab=DETH}
C {devices/lab_pin.sym} 860 3270 0 1 {name=l297 lab=VDD33}
C {devices/lab_pin.sym} 860 3300 0 1 {name=l298 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3300 0 0 {name=MP36 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clear release, not timed: small to couple little between TOUT, DETH and CLRB} 1330 3260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 3330 0 1 {name=l299 lab=CLRB}
C {devices/lab_pin.sym} 1240 3300 0 0 {name=l300 lab=TOUT}
C {devices/lab_pin.sym} 1280 3270 0 1 {name=l301 lab=oai_p1}
C {devices/lab_pin.sym} 1280 3300 0 1 {name=l302 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3300 0 0 {name=MP37 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clear release: holds CLRB high against the TOUT edge} 1750 3260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 3330 0 1 {name=l303 lab=CLRB}
C {devices/lab_pin.sym} 1660 3300 0 0 {name=l304 lab=RCHI}
C {devices/lab_pin.sym} 1700 3270 0 1 {name=l305 lab=VDD33}
C {devices/lab_pin.sym} 1700 3300 0 1 {name=l306 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3520 0 0 {name=MP38 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clear, on the path from DETB to the end of RCH} 70 3480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 3550 0 1 {name=l307 lab=CLR}
C {devices/lab_pin.sym} -20 3520 0 0 {name=l308 lab=CLRB}
C {devices/lab_pin.sym} 20 3490 0 1 {name=l309 lab=VDD33}
C {devices/lab_pin.sym} 20 3520 0 1 {name=l310 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3520 0 0 {name=MN37 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clear, on the path from DETB to the end of RCH} 490 3480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 3490 0 1 {name=l311 lab=CLR}
C {devices/lab_pin.sym} 400 3520 0 0 {name=l312 lab=CLRB}
C {devices/lab_pin.sym} 440 3550 0 1 {name=l313 lab=VSS}
C {devices/lab_pin.sym} 440 3520 0 1 {name=l314 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3520 0 0 {name=MP39 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {FORCE at the rail: the static input must not see the ARMI edge} 910 3480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 3550 0 1 {name=l315 lab=nor_4}
C {devices/lab_pin.sym} 820 3520 0 0 {name=l316 lab=FORCE}
C {devices/lab_pin.sym} 860 3490 0 1 {name=l317 lab=VDD33}
C {devices/lab_pin.sym} 860 3520 0 1 {name=l318 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3520 0 0 {name=MP40 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {armed outside the cycle and the force} 1330 3480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 3550 0 1 {name=l319 lab=ARMI}
C {devices/lab_pin.sym} 1240 3520 0 0 {name=l320 lab=CYC}
C {devices/lab_pin.sym} 1280 3490 0 1 {name=l321 lab=nor_4}
C {devices/lab_pin.sym} 1280 3520 0 1 {name=l322 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3520 0 0 {name=MN38 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {armed outside the cycle and the force} 1750 3480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 3490 0 1 {name=l323 lab=ARMI}
C {devices/lab_pin.sym} 1660 3520 0 0 {name=l324 lab=CYC}
C {devices/lab_pin.sym} 1700 3550 0 1 {name=l325 lab=VSS}
C {devices/lab_pin.sym} 1700 3520 0 1 {name=l326 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3740 0 0 {name=MN39 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {armed outside the cycle and the force} 70 3700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 3710 0 1 {name=l327 lab=ARMI}
C {devices/lab_pin.sym} -20 3740 0 0 {name=l328 lab=FORCE}
C {devices/lab_pin.sym} 20 3770 0 1 {name=l329 lab=VSS}
C {devices/lab_pin.sym} 20 3740 0 1 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3740 0 0 {name=MP41 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ARM buffer} 490 3700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 3770 0 1 {name=l331 lab=ARMN}
C {devices/lab_pin.sym} 400 3740 0 0 {name=l332 lab=ARMI}
C {devices/lab_pin.sym} 440 3710 0 1 {name=l333 lab=VDD33}
C {devices/lab_pin.sym} 440 3740 0 1 {name=l334 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3740 0 0 {name=MN40 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ARM buffer} 910 3700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 3710 0 1 {name=l335 lab=ARMN}
C {devices/lab_pin.sym} 820 3740 0 0 {name=l336 lab=ARMI}
C {devices/lab_pin.sym} 860 3770 0 1 {name=l337 lab=VSS}
C {devices/lab_pin.sym} 860 3740 0 1 {name=l338 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3740 0 0 {name=MP42 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the KG shifter} 1330 3700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 3770 0 1 {name=l339 lab=ARM}
C {devices/lab_pin.sym} 1240 3740 0 0 {name=l340 lab=ARMN}
C {devices/lab_pin.sym} 1280 3710 0 1 {name=l341 lab=VDD33}
C {devices/lab_pin.sym} 1280 3740 0 1 {name=l342 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3740 0 0 {name=MN41 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives the KG shifter} 1750 3700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 3710 0 1 {name=l343 lab=ARM}
C {devices/lab_pin.sym} 1660 3740 0 0 {name=l344 lab=ARMN}
C {devices/lab_pin.sym} 1700 3770 0 1 {name=l345 lab=VSS}
C {devices/lab_pin.sym} 1700 3740 0 1 {name=l346 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3960 0 0 {name=MP43 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the 60 um ARM switch} 70 3920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 3990 0 1 {name=l347 lab=ARMB}
C {devices/lab_pin.sym} -20 3960 0 0 {name=l348 lab=ARM}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l349 lab=VDD33}
C {devices/lab_pin.sym} 20 3960 0 1 {name=l350 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3960 0 0 {name=MN42 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives the 60 um ARM switch} 490 3920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 3930 0 1 {name=l351 lab=ARMB}
C {devices/lab_pin.sym} 400 3960 0 0 {name=l352 lab=ARM}
C {devices/lab_pin.sym} 440 3990 0 1 {name=l353 lab=VSS}
C {devices/lab_pin.sym} 440 3960 0 1 {name=l354 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3960 0 0 {name=MP44 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeper enable: DET at the rail, ARMB at the output, so the inner node cannot be pumped above VDD33} 910 3920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 3990 0 1 {name=l355 lab=nor_5}
C {devices/lab_pin.sym} 820 3960 0 0 {name=l356 lab=DET}
C {devices/lab_pin.sym} 860 3930 0 1 {name=l357 lab=VDD33}
C {devices/lab_pin.sym} 860 3960 0 1 {name=l358 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3960 0 0 {name=MP45 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeper off on DETB falling, ahead of the quench} 1330 3920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 3990 0 1 {name=l359 lab=KEN}
C {devices/lab_pin.sym} 1240 3960 0 0 {name=l360 lab=ARMB}
C {devices/lab_pin.sym} 1280 3930 0 1 {name=l361 lab=nor_5}
C {devices/lab_pin.sym} 1280 3960 0 1 {name=l362 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3960 0 0 {name=MN43 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper off on DETB falling, ahead of the quench} 1750 3920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 3930 0 1 {name=l363 lab=KEN}
C {devices/lab_pin.sym} 1660 3960 0 0 {name=l364 lab=ARMB}
C {devices/lab_pin.sym} 1700 3990 0 1 {name=l365 lab=VSS}
C {devices/lab_pin.sym} 1700 3960 0 1 {name=l366 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4180 0 0 {name=MN44 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper off on DETB falling, ahead of the quench} 70 4140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 4150 0 1 {name=l367 lab=KEN}
C {devices/lab_pin.sym} -20 4180 0 0 {name=l368 lab=DET}
C {devices/lab_pin.sym} 20 4210 0 1 {name=l369 lab=VSS}
C {devices/lab_pin.sym} 20 4180 0 1 {name=l370 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4180 0 0 {name=MP46 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {armed with CAT recharged} 490 4140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 4210 0 1 {name=l371 lab=SETARMEDB}
C {devices/lab_pin.sym} 400 4180 0 0 {name=l372 lab=ARM}
C {devices/lab_pin.sym} 440 4150 0 1 {name=l373 lab=VDD33}
C {devices/lab_pin.sym} 440 4180 0 1 {name=l374 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4180 0 0 {name=MP47 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {armed with CAT recharged} 910 4140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 4210 0 1 {name=l375 lab=SETARMEDB}
C {devices/lab_pin.sym} 820 4180 0 0 {name=l376 lab=DETH}
C {devices/lab_pin.sym} 860 4150 0 1 {name=l377 lab=VDD33}
C {devices/lab_pin.sym} 860 4180 0 1 {name=l378 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4180 0 0 {name=MN45 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {armed with CAT recharged} 1330 4140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 4150 0 1 {name=l379 lab=SETARMEDB}
C {devices/lab_pin.sym} 1240 4180 0 0 {name=l380 lab=ARM}
C {devices/lab_pin.sym} 1280 4210 0 1 {name=l381 lab=nand_2}
C {devices/lab_pin.sym} 1280 4180 0 1 {name=l382 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4180 0 0 {name=MN46 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {armed with CAT recharged} 1750 4140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 4150 0 1 {name=l383 lab=nand_2}
C {devices/lab_pin.sym} 1660 4180 0 0 {name=l384 lab=DETH}
C {devices/lab_pin.sym} 1700 4210 0 1 {name=l385 lab=VSS}
C {devices/lab_pin.sym} 1700 4180 0 1 {name=l386 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4400 0 0 {name=MP48 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ARMED set} 70 4360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 4430 0 1 {name=l387 lab=SETARMED}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l388 lab=SETARMEDB}
C {devices/lab_pin.sym} 20 4370 0 1 {name=l389 lab=VDD33}
C {devices/lab_pin.sym} 20 4400 0 1 {name=l390 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4400 0 0 {name=MN47 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ARMED set} 490 4360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 4370 0 1 {name=l391 lab=SETARMED}
C {devices/lab_pin.sym} 400 4400 0 0 {name=l392 lab=SETARMEDB}
C {devices/lab_pin.sym} 440 4430 0 1 {name=l393 lab=VSS}
C {devices/lab_pin.sym} 440 4400 0 1 {name=l394 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4400 0 0 {name=MP49 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ARMED latch, cleared by sleep and wake} 910 4360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 4430 0 1 {name=l395 lab=nor_6}
C {devices/lab_pin.sym} 820 4400 0 0 {name=l396 lab=FORCE}
C {devices/lab_pin.sym} 860 4370 0 1 {name=l397 lab=VDD33}
C {devices/lab_pin.sym} 860 4400 0 1 {name=l398 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 4400 0 0 {name=MP50 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ARMED latch, cleared by sleep and wake} 1330 4360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 4430 0 1 {name=l399 lab=ARMED}
C {devices/lab_pin.sym} 1240 4400 0 0 {name=l400 lab=ARMEDB}
C {devices/lab_pin.sym} 1280 4370 0 1 {name=l401 lab=nor_6}
C {devices/lab_pin.sym} 1280 4400 0 1 {name=l402 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4400 0 0 {name=MN48 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ARMED latch, cleared by sleep and wake} 1750 4360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 4370 0 1 {name=l403 lab=ARMED}
C {devices/lab_pin.sym} 1660 4400 0 0 {name=l404 lab=FORCE}
C {devices/lab_pin.sym} 1700 4430 0 1 {name=l405 lab=VSS}
C {devices/lab_pin.sym} 1700 4400 0 1 {name=l406 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4620 0 0 {name=MN49 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ARMED latch, cleared by sleep and wake} 70 4580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 4590 0 1 {name=l407 lab=ARMED}
C {devices/lab_pin.sym} -20 4620 0 0 {name=l408 lab=ARMEDB}
C {devices/lab_pin.sym} 20 4650 0 1 {name=l409 lab=VSS}
C {devices/lab_pin.sym} 20 4620 0 1 {name=l410 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4620 0 0 {name=MP51 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ARMED latch: the static input sits at the rail, so the inner node cannot be pumped above VDD33} 490 4580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 4650 0 1 {name=l411 lab=nor_7}
C {devices/lab_pin.sym} 400 4620 0 0 {name=l412 lab=ARMED}
C {devices/lab_pin.sym} 440 4590 0 1 {name=l413 lab=VDD33}
C {devices/lab_pin.sym} 440 4620 0 1 {name=l414 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4620 0 0 {name=MP52 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {ARMED latch} 910 4580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 4650 0 1 {name=l415 lab=ARMEDB}
C {devices/lab_pin.sym} 820 4620 0 0 {name=l416 lab=SETARMED}
C {devices/lab_pin.sym} 860 4590 0 1 {name=l417 lab=nor_7}
C {devices/lab_pin.sym} 860 4620 0 1 {name=l418 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4620 0 0 {name=MN50 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ARMED latch} 1330 4580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 4590 0 1 {name=l419 lab=ARMEDB}
C {devices/lab_pin.sym} 1240 4620 0 0 {name=l420 lab=SETARMED}
C {devices/lab_pin.sym} 1280 4650 0 1 {name=l421 lab=VSS}
C {devices/lab_pin.sym} 1280 4620 0 1 {name=l422 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4620 0 0 {name=MN51 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ARMED latch} 1750 4580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 4590 0 1 {name=l423 lab=ARMEDB}
C {devices/lab_pin.sym} 1660 4620 0 0 {name=l424 lab=ARMED}
C {devices/lab_pin.sym} 1700 4650 0 1 {name=l425 lab=VSS}
C {devices/lab_pin.sym} 1700 4620 0 1 {name=l426 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4840 0 0 {name=MP53 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PULSE gating} 70 4800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 4870 0 1 {name=l427 lab=PULSEB33}
C {devices/lab_pin.sym} -20 4840 0 0 {name=l428 lab=QGH}
C {devices/lab_pin.sym} 20 4810 0 1 {name=l429 lab=VDD33}
C {devices/lab_pin.sym} 20 4840 0 1 {name=l430 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4840 0 0 {name=MP54 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PULSE gating} 490 4800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 4870 0 1 {name=l431 lab=PULSEB33}
C {devices/lab_pin.sym} 400 4840 0 0 {name=l432 lab=ARMED}
C {devices/lab_pin.sym} 440 4810 0 1 {name=l433 lab=VDD33}
C {devices/lab_pin.sym} 440 4840 0 1 {name=l434 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4840 0 0 {name=MN52 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {PULSE gating} 910 4800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 4810 0 1 {name=l435 lab=PULSEB33}
C {devices/lab_pin.sym} 820 4840 0 0 {name=l436 lab=QGH}
C {devices/lab_pin.sym} 860 4870 0 1 {name=l437 lab=nand_3}
C {devices/lab_pin.sym} 860 4840 0 1 {name=l438 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4840 0 0 {name=MN53 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {PULSE gating} 1330 4800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 4810 0 1 {name=l439 lab=nand_3}
C {devices/lab_pin.sym} 1240 4840 0 0 {name=l440 lab=ARMED}
C {devices/lab_pin.sym} 1280 4870 0 1 {name=l441 lab=VSS}
C {devices/lab_pin.sym} 1280 4840 0 1 {name=l442 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 4840 0 0 {name=MP55 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PULSE driver at 1.08 V gate drive} 1750 4800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 4870 0 1 {name=l443 lab=PULSE}
C {devices/lab_pin.sym} 1660 4840 0 0 {name=l444 lab=PULSEB33}
C {devices/lab_pin.sym} 1700 4810 0 1 {name=l445 lab=VDD12}
C {devices/lab_pin.sym} 1700 4840 0 1 {name=l446 lab=VDD12}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5060 0 0 {name=MN54 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {PULSE driver} 70 5020 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 5030 0 1 {name=l447 lab=PULSE}
C {devices/lab_pin.sym} -20 5060 0 0 {name=l448 lab=PULSEB33}
C {devices/lab_pin.sym} 20 5090 0 1 {name=l449 lab=VSS}
C {devices/lab_pin.sym} 20 5060 0 1 {name=l450 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 5060 0 0 {name=MN55 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {no clear while forced: sleep and power-up leave the cycle set} 910 5020 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 5030 0 1 {name=l451 lab=oai_n2}
C {devices/lab_pin.sym} 820 5060 0 0 {name=l452 lab=FORCEB}
C {devices/lab_pin.sym} 860 5090 0 1 {name=l453 lab=VSS}
C {devices/lab_pin.sym} 860 5060 0 1 {name=l454 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 5060 0 0 {name=MP56 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {no clear while forced} 1330 5020 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 5090 0 1 {name=l455 lab=CLRB}
C {devices/lab_pin.sym} 1240 5060 0 0 {name=l456 lab=FORCEB}
C {devices/lab_pin.sym} 1280 5030 0 1 {name=l457 lab=VDD33}
C {devices/lab_pin.sym} 1280 5060 0 1 {name=l458 lab=VDD33}
