v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=SENSE}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=REF}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=VCB}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=DETB}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=VDD33}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=VSS}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=NBIAS}
C {devices/ipin.sym} -300 -190 0 0 {name=p8 lab=PBIAS}
C {devices/ipin.sym} -300 -160 0 0 {name=p9 lab=PD33}
C {devices/ipin.sym} -300 -130 0 0 {name=p10 lab=PD33B}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {sense array, one of 16} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {sense array, one of 16} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {sense array, one of 16} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {sense array, one of 16} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {sense array, one of 16} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {sense array, one of 16} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {sense array, one of 16} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l29 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 420 330 0 1 {name=l31 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 420 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {sense array, one of 16} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 270 0 1 {name=l33 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 820 330 0 1 {name=l35 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 820 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {sense array, one of 16} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l37 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l39 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {sense array, one of 16} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 300 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l41 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l43 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {sense array, one of 16} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l45 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l47 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {sense array, one of 16} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {sense array, one of 16} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 570 0 1 {name=l53 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 420 630 0 1 {name=l55 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 420 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {sense array, one of 16} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l57 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 820 630 0 1 {name=l59 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 820 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {sense array, one of 16} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l61 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l63 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {sense array, one of 16} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l65 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l67 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {REF array, one of 16} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l69 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l71 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {REF array, one of 16} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 870 0 1 {name=l73 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 20 930 0 1 {name=l75 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 20 900 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {REF array, one of 16} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 900 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 870 0 1 {name=l77 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 420 930 0 1 {name=l79 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 420 900 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {REF array, one of 16} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 900 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 870 0 1 {name=l81 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 820 930 0 1 {name=l83 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 820 900 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {REF array, one of 16} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l85 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l87 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {REF array, one of 16} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 900 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l89 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l90 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l91 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {REF array, one of 16} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 900 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l93 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l94 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l95 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {REF array, one of 16} 1940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {REF array, one of 16} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l101 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l103 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {REF array, one of 16} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l105 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l107 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {REF array, one of 16} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l109 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l111 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {REF array, one of 16} 1140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 1200 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l113 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l114 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l115 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {REF array, one of 16} 1540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1200 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l117 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l118 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l119 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {REF array, one of 16} 1940 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l121 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l123 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {REF array, one of 16} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1500 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l125 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l126 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l127 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {REF array, one of 16} 340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=M1 l=1u w=80u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l129 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l130 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {tail 0.6 mA at ss_hot, 80 units} 740 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=M2 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l133 sig_type=std_logic lab=load_sense}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l134 sig_type=std_logic lab=vcb_internal}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l135 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {cascode, VCE near 0.65 V} 1140 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=M3 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l137 sig_type=std_logic lab=load_ref}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l138 sig_type=std_logic lab=vcb_internal}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l139 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {cascode, VCE near 0.65 V} 1540 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=M4 l=1u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l141 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l142 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {bleed 22 uA at ss_hot} 1940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=M5 l=1u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l145 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l146 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {bleed 22 uA at ss_hot} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1800 0 0 {name=R1 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l149 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l150 sig_type=std_logic lab=load_sense}
T {0.97 kOhm, gain 15 at tt} 340 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=R2 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l151 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l152 sig_type=std_logic lab=load_ref}
T {0.97 kOhm, gain 15 at tt} 740 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=R3 w=4u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l153 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l154 sig_type=std_logic lab=follow_collector}
T {0.36 kOhm, drops the follower collectors so VCE stays under 1.4 V} 1140 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1800 0 0 {name=C7 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l155 sig_type=std_logic lab=follow_collector}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {150 fF, follower collector decoupling} 1540 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 1800 0 0 {name=Q33 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l157 sig_type=std_logic lab=follow_collector}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l158 sig_type=std_logic lab=load_sense}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l159 sig_type=std_logic lab=follow_sense}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {follower, one of 4, averages VBE mismatch} 1940 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2100 0 0 {name=Q34 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l161 sig_type=std_logic lab=follow_collector}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l162 sig_type=std_logic lab=load_sense}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l163 sig_type=std_logic lab=follow_sense}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {follower, one of 4, averages VBE mismatch} -60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 2100 0 0 {name=Q35 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l165 sig_type=std_logic lab=follow_collector}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l166 sig_type=std_logic lab=load_sense}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l167 sig_type=std_logic lab=follow_sense}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {follower, one of 4, averages VBE mismatch} 340 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 2100 0 0 {name=Q36 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l169 sig_type=std_logic lab=follow_collector}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l170 sig_type=std_logic lab=load_sense}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l171 sig_type=std_logic lab=follow_sense}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {follower, one of 4, averages VBE mismatch} 740 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 2100 0 0 {name=Q37 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l173 sig_type=std_logic lab=follow_collector}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l174 sig_type=std_logic lab=load_ref}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l175 sig_type=std_logic lab=follow_ref}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {follower, one of 4, averages VBE mismatch} 1140 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 2100 0 0 {name=Q38 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l177 sig_type=std_logic lab=follow_collector}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l178 sig_type=std_logic lab=load_ref}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l179 sig_type=std_logic lab=follow_ref}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {follower, one of 4, averages VBE mismatch} 1540 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 2100 0 0 {name=Q39 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 2070 0 1 {name=l181 sig_type=std_logic lab=follow_collector}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l182 sig_type=std_logic lab=load_ref}
C {devices/lab_pin.sym} 2020 2130 0 1 {name=l183 sig_type=std_logic lab=follow_ref}
C {devices/lab_pin.sym} 2020 2100 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {follower, one of 4, averages VBE mismatch} 1940 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 2400 0 0 {name=Q40 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l185 sig_type=std_logic lab=follow_collector}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l186 sig_type=std_logic lab=load_ref}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l187 sig_type=std_logic lab=follow_ref}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {follower, one of 4, averages VBE mismatch} -60 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2400 0 0 {name=M6 l=1u w=40u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l189 sig_type=std_logic lab=follow_sense}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l190 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {follower sink 0.3 mA at ss_hot} 340 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2400 0 0 {name=M7 l=1u w=40u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l193 sig_type=std_logic lab=follow_ref}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l194 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {follower sink 0.3 mA at ss_hot} 740 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=M8 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l197 sig_type=std_logic lab=mirror_pull}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l198 sig_type=std_logic lab=follow_sense}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l199 sig_type=std_logic lab=restore_tail}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {restore pair, wide for low offset} 1140 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2400 0 0 {name=M9 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l201 sig_type=std_logic lab=mirror_push}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l202 sig_type=std_logic lab=follow_ref}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l203 sig_type=std_logic lab=restore_tail}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {restore pair, wide for low offset} 1540 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2400 0 0 {name=M10 l=1u w=34u ng=34 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l205 sig_type=std_logic lab=restore_tail}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l206 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2020 2430 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 2400 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {restore tail 0.25 mA at ss_hot} 1940 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=M11 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l209 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l210 sig_type=std_logic lab=mirror_pull}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l211 sig_type=std_logic lab=mirror_pull}
C {devices/lab_pin.sym} 20 2700 0 1 {name=l212 sig_type=std_logic lab=VDD33}
T {small diode, fast turn-off} -60 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2700 0 0 {name=M12 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l213 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l214 sig_type=std_logic lab=mirror_pull}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l215 sig_type=std_logic lab=pull_gate}
C {devices/lab_pin.sym} 420 2700 0 1 {name=l216 sig_type=std_logic lab=VDD33}
T {1:1 into the NMOS mirror} 340 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2700 0 0 {name=M13 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2670 0 1 {name=l217 sig_type=std_logic lab=pull_gate}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l218 sig_type=std_logic lab=pull_gate}
C {devices/lab_pin.sym} 820 2730 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 2700 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {NMOS diode} 740 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2700 0 0 {name=M14 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 1 {name=l221 sig_type=std_logic lab=DETB}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l222 sig_type=std_logic lab=pull_gate}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {pull-down, 4x, 1 mA peak} 1140 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2700 0 0 {name=M15 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2670 0 1 {name=l225 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l226 sig_type=std_logic lab=mirror_push}
C {devices/lab_pin.sym} 1620 2730 0 1 {name=l227 sig_type=std_logic lab=mirror_push}
C {devices/lab_pin.sym} 1620 2700 0 1 {name=l228 sig_type=std_logic lab=VDD33}
T {small diode, fast turn-off} 1540 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2700 0 0 {name=M16 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2670 0 1 {name=l229 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l230 sig_type=std_logic lab=mirror_push}
C {devices/lab_pin.sym} 2020 2730 0 1 {name=l231 sig_type=std_logic lab=DETB}
C {devices/lab_pin.sym} 2020 2700 0 1 {name=l232 sig_type=std_logic lab=VDD33}
T {pull-up, 4x, 1 mA peak} 1940 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l233 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l234 sig_type=std_logic lab=PD33B}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l235 sig_type=std_logic lab=DETB}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l236 sig_type=std_logic lab=VDD33}
T {holds DETB high in sleep} -60 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3000 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 1 {name=l237 sig_type=std_logic lab=pull_gate}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l238 sig_type=std_logic lab=PD33}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 3000 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {keeps the pull-down off in sleep} 340 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3000 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 800 2970 0 0 {name=l241 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 800 3030 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {emitter route across the arrays} 740 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 2970 0 0 {name=l243 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 1200 3030 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {collector route} 1140 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3000 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 2970 0 0 {name=l245 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 1600 3030 0 0 {name=l246 sig_type=std_logic lab=VSS}
T {collector route} 1540 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3000 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2000 2970 0 0 {name=l247 sig_type=std_logic lab=load_sense}
C {devices/lab_pin.sym} 2000 3030 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {load route} 1940 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3300 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 3270 0 0 {name=l249 sig_type=std_logic lab=load_ref}
C {devices/lab_pin.sym} 0 3330 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {load route} -60 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3300 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 400 3270 0 0 {name=l251 sig_type=std_logic lab=DETB}
C {devices/lab_pin.sym} 400 3330 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {DETB route inside the cell} 340 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3600 0 0 {name=Qclamp_sense[1:4] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l300 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l301 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l302 sig_type=std_logic lab=load_sense}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l303 sig_type=std_logic lab=VSS}
T {swing clamp, 4 for a low knee} -60 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 3600 0 0 {name=Qclamp_ref[1:4] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 3570 0 1 {name=l304 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 380 3600 0 0 {name=l305 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 420 3630 0 1 {name=l306 sig_type=std_logic lab=load_ref}
C {devices/lab_pin.sym} 420 3600 0 1 {name=l307 sig_type=std_logic lab=VSS}
T {swing clamp, 4 for a low knee} 340 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 3600 0 0 {name=M19 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3570 0 1 {name=l308 sig_type=std_logic lab=vcb_internal}
C {devices/lab_pin.sym} 780 3600 0 0 {name=l309 sig_type=std_logic lab=PD33}
C {devices/lab_pin.sym} 820 3630 0 1 {name=l310 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 820 3600 0 1 {name=l311 sig_type=std_logic lab=VDD33}
T {cascode gate pass, off in sleep} 740 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3600 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3570 0 1 {name=l312 sig_type=std_logic lab=vcb_internal}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l313 sig_type=std_logic lab=PD33}
C {devices/lab_pin.sym} 1220 3630 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 3600 0 1 {name=l315 sig_type=std_logic lab=VSS}
T {cascode gates to VSS in sleep} 1140 3650 0 0 0.2 0.2 {}
