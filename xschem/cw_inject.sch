v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=CAT}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=QG}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=TEST33}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=VDD33}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {edge detect} 70 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=TESTN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=TEST33}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD33}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {edge detect} 490 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=TESTN}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=TEST33}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {edge detect delay} 910 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 30 0 1 {name=l9 lab=TESTD1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=TESTN}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l11 lab=VDD33}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {edge detect delay} 1330 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=TESTD1}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=TESTN}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 0 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
T {delay load, keeps the Miller kick small} 1750 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l17 lab=TESTD1}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {edge detect delay} 70 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=TESTD2}
C {devices/lab_pin.sym} -20 220 0 0 {name=l20 lab=TESTD1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l21 lab=VDD33}
C {devices/lab_pin.sym} 20 220 0 1 {name=l22 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 220 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {edge detect delay} 490 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 190 0 1 {name=l23 lab=TESTD2}
C {devices/lab_pin.sym} 400 220 0 0 {name=l24 lab=TESTD1}
C {devices/lab_pin.sym} 440 250 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 440 220 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 220 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
T {delay load, keeps the Miller kick small} 910 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 190 0 1 {name=l27 lab=TESTD2}
C {devices/lab_pin.sym} 840 250 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 220 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {edge detect delay} 1330 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l29 lab=TESTD3}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l30 lab=TESTD2}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l31 lab=VDD33}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l32 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 220 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {edge detect delay} 1750 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l33 lab=TESTD3}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l34 lab=TESTD2}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
T {delay load, keeps the Miller kick small} 70 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 410 0 1 {name=l37 lab=TESTD3}
C {devices/lab_pin.sym} 0 470 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 440 0 0 {name=MP5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {set pulse on the TEST rising edge} 490 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 470 0 1 {name=l39 lab=nor_1}
C {devices/lab_pin.sym} 400 440 0 0 {name=l40 lab=TESTN}
C {devices/lab_pin.sym} 440 410 0 1 {name=l41 lab=VDD33}
C {devices/lab_pin.sym} 440 440 0 1 {name=l42 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 440 0 0 {name=MP6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {set pulse on the TEST rising edge} 910 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 470 0 1 {name=l43 lab=SETP}
C {devices/lab_pin.sym} 820 440 0 0 {name=l44 lab=TESTD3}
C {devices/lab_pin.sym} 860 410 0 1 {name=l45 lab=nor_1}
C {devices/lab_pin.sym} 860 440 0 1 {name=l46 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 440 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {set pulse on the TEST rising edge} 1330 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l47 lab=SETP}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l48 lab=TESTN}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 440 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {set pulse on the TEST rising edge} 1750 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l51 lab=SETP}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l52 lab=TESTD3}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MP7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset on quench or time-out} 70 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 690 0 1 {name=l55 lab=nor_2}
C {devices/lab_pin.sym} -20 660 0 0 {name=l56 lab=QG}
C {devices/lab_pin.sym} 20 630 0 1 {name=l57 lab=VDD33}
C {devices/lab_pin.sym} 20 660 0 1 {name=l58 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 660 0 0 {name=MP8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset on quench or time-out} 490 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 690 0 1 {name=l59 lab=RSTB}
C {devices/lab_pin.sym} 400 660 0 0 {name=l60 lab=INJOUT}
C {devices/lab_pin.sym} 440 630 0 1 {name=l61 lab=nor_2}
C {devices/lab_pin.sym} 440 660 0 1 {name=l62 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 660 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reset on quench or time-out} 910 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 630 0 1 {name=l63 lab=RSTB}
C {devices/lab_pin.sym} 820 660 0 0 {name=l64 lab=QG}
C {devices/lab_pin.sym} 860 690 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 860 660 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 660 0 0 {name=MN8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reset on quench or time-out} 1330 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l67 lab=RSTB}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l68 lab=INJOUT}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 660 0 0 {name=MP9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset} 1750 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l71 lab=RST}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l72 lab=RSTB}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l73 lab=VDD33}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l74 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reset} 70 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 850 0 1 {name=l75 lab=RST}
C {devices/lab_pin.sym} -20 880 0 0 {name=l76 lab=RSTB}
C {devices/lab_pin.sym} 20 910 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 20 880 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 880 0 0 {name=MP10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {INJB at the rail, so nor_3 never floats at VDD33 when RST rises} 490 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 910 0 1 {name=l79 lab=nor_3}
C {devices/lab_pin.sym} 400 880 0 0 {name=l80 lab=INJB}
C {devices/lab_pin.sym} 440 850 0 1 {name=l81 lab=VDD33}
C {devices/lab_pin.sym} 440 880 0 1 {name=l82 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 880 0 0 {name=MP11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {injection latch, reset wins} 910 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 910 0 1 {name=l83 lab=INJ}
C {devices/lab_pin.sym} 820 880 0 0 {name=l84 lab=RST}
C {devices/lab_pin.sym} 860 850 0 1 {name=l85 lab=nor_3}
C {devices/lab_pin.sym} 860 880 0 1 {name=l86 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 880 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {injection latch, reset wins} 1330 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l87 lab=INJ}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l88 lab=RST}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 880 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {injection latch, reset wins} 1750 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l91 lab=INJ}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l92 lab=INJB}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MP12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {injection latch} 70 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l95 lab=nor_4}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l96 lab=SETP}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l97 lab=VDD33}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l98 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1100 0 0 {name=MP13 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {injection latch} 490 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l99 lab=INJB}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l100 lab=INJ}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l101 lab=nor_4}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l102 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1100 0 0 {name=MN12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {injection latch} 910 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l103 lab=INJB}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l104 lab=SETP}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1100 0 0 {name=MN13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {injection latch} 1330 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l107 lab=INJB}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l108 lab=INJ}
C {devices/lab_pin.sym} 1280 1130 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1280 1100 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1100 0 0 {name=MP14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {time-out start} 1750 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1130 0 1 {name=l111 lab=INJN}
C {devices/lab_pin.sym} 1660 1100 0 0 {name=l112 lab=INJ}
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l113 lab=VDD33}
C {devices/lab_pin.sym} 1700 1100 0 1 {name=l114 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MN14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {time-out start} 70 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l115 lab=INJN}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l116 lab=INJ}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1320 0 0 {name=MP15 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {slow ramp: 5 ns time-out} 490 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1350 0 1 {name=l119 lab=INJRAMP}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l120 lab=INJN}
C {devices/lab_pin.sym} 440 1290 0 1 {name=l121 lab=VDD33}
C {devices/lab_pin.sym} 440 1320 0 1 {name=l122 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1320 0 0 {name=MN15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {fast reset} 910 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1290 0 1 {name=l123 lab=INJRAMP}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l124 lab=INJN}
C {devices/lab_pin.sym} 860 1350 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 860 1320 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1260 1320 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {54 fF ramp} 1330 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 1290 0 1 {name=l127 lab=INJRAMP}
C {devices/lab_pin.sym} 1260 1350 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1320 0 0 {name=MP16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {time-out trip} 1750 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1350 0 1 {name=l129 lab=INJRAMPB}
C {devices/lab_pin.sym} 1660 1320 0 0 {name=l130 lab=INJRAMP}
C {devices/lab_pin.sym} 1700 1290 0 1 {name=l131 lab=VDD33}
C {devices/lab_pin.sym} 1700 1320 0 1 {name=l132 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=MN16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {time-out trip} 70 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l133 lab=INJRAMPB}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l134 lab=INJRAMP}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1540 0 0 {name=MP17 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {time-out, stiff against the RSTB kick} 490 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l137 lab=INJOUT}
C {devices/lab_pin.sym} 400 1540 0 0 {name=l138 lab=INJRAMPB}
C {devices/lab_pin.sym} 440 1510 0 1 {name=l139 lab=VDD33}
C {devices/lab_pin.sym} 440 1540 0 1 {name=l140 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1540 0 0 {name=MN17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {time-out} 910 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1510 0 1 {name=l141 lab=INJOUT}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l142 lab=INJRAMPB}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1540 0 0 {name=MP18 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {plate pre-driver} 1330 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l145 lab=PLATEA}
C {devices/lab_pin.sym} 1240 1540 0 0 {name=l146 lab=INJ}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l147 lab=VDD33}
C {devices/lab_pin.sym} 1280 1540 0 1 {name=l148 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1540 0 0 {name=MN18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {plate pre-driver} 1750 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1510 0 1 {name=l149 lab=PLATEA}
C {devices/lab_pin.sym} 1660 1540 0 0 {name=l150 lab=INJ}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1700 1540 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=MP19 l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {plate pre-driver} 70 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l153 lab=PLATEB}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l154 lab=PLATEA}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l155 lab=VDD33}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l156 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1760 0 0 {name=MN19 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {plate pre-driver} 490 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1730 0 1 {name=l157 lab=PLATEB}
C {devices/lab_pin.sym} 400 1760 0 0 {name=l158 lab=PLATEA}
C {devices/lab_pin.sym} 440 1790 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 440 1760 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1760 0 0 {name=MP20 l=0.45u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds the plate within 0.15 V of VDD33 under 0.75 mA} 910 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1790 0 1 {name=l161 lab=PLATE}
C {devices/lab_pin.sym} 820 1760 0 0 {name=l162 lab=PLATEB}
C {devices/lab_pin.sym} 860 1730 0 1 {name=l163 lab=VDD33}
C {devices/lab_pin.sym} 860 1760 0 1 {name=l164 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1760 0 0 {name=MN20 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the plate within 0.15 V of VSS under 0.75 mA} 1330 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1730 0 1 {name=l165 lab=PLATE}
C {devices/lab_pin.sym} 1240 1760 0 0 {name=l166 lab=PLATEB}
C {devices/lab_pin.sym} 1280 1790 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 1280 1760 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 1760 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {150 fF: 0.3 V step on 1.7 pF from a 3.3 V plate} 1750 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 1730 0 1 {name=l169 lab=CAT}
C {devices/lab_pin.sym} 1680 1790 0 1 {name=l170 lab=PLATE}
C {sg13g2_pr/cap_cpara.sym} 0 1980 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
T {lower plate and wire to substrate} 70 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1950 0 1 {name=l171 lab=PLATE}
C {devices/lab_pin.sym} 0 2010 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2200 0 0 {name=MN21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the inner node at VSS while TESTN is high, so no edge can pump it past a rail} 70 2160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l173 lab=nor_1}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l174 lab=TESTN}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2200 0 0 {name=MN22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the inner node at VSS while QG is high, so no edge can pump it past a rail} 490 2160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 2170 0 1 {name=l177 lab=nor_2}
C {devices/lab_pin.sym} 400 2200 0 0 {name=l178 lab=QG}
C {devices/lab_pin.sym} 440 2230 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 440 2200 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2200 0 0 {name=MN23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the inner node at VSS while INJB is high, so no edge can pump it past a rail} 910 2160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 2170 0 1 {name=l181 lab=nor_3}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l182 lab=INJB}
C {devices/lab_pin.sym} 860 2230 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 860 2200 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2200 0 0 {name=MN24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds the inner node at VSS while SETP is high, so no edge can pump it past a rail} 1330 2160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 2170 0 1 {name=l185 lab=nor_4}
C {devices/lab_pin.sym} 1240 2200 0 0 {name=l186 lab=SETP}
C {devices/lab_pin.sym} 1280 2230 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1280 2200 0 1 {name=l188 lab=VSS}
