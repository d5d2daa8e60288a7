v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD33}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=NBIAS}
T {NBIAS is kept as a port and not used: rppd and cap_cmim set both ramps} -360 -350 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=PD33}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=QG}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=RCH}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=HEND}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=TOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {light load on QG} 70 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=QGI}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=QG}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD33}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {light load on QG} 490 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=QGI}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=QG}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MP2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the ramp switch and the reset} 910 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 30 0 1 {name=l9 lab=QGS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=QGI}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l11 lab=VDD33}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {slow QGS fall: the ramp switch turns off slowly} 1330 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=QGS}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=QGI}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset: ramp back at VDD33 within 0.5 ns, with an edge slow enough not to pump the Schmitt stack} 1750 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l17 lab=HRAMP}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=QGS}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l19 lab=VDD33}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MN3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ramp switch below the resistor, source on VSS: its channel charge goes to VSS as QGS falls slowly} 70 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 190 0 1 {name=l21 lab=HFOOT}
C {devices/lab_pin.sym} -20 220 0 0 {name=l22 lab=QGS}
C {devices/lab_pin.sym} 20 250 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 220 0 0 {name=R1 w=1u l=139u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {rppd, 37 kOhm above the switch: RC discharge to a trip at a fixed fraction of VDD33, so the hold-off follows only R and C, 4.2 ns nominal for 10.8 ns of dead time at ss_hot} 490 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 190 0 1 {name=l25 lab=HRAMP}
C {devices/lab_pin.sym} 420 250 0 1 {name=l27 lab=HFOOT}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 220 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sleep: holds the ramp low, hold-off expired} 910 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 190 0 1 {name=l29 lab=HRAMP}
C {devices/lab_pin.sym} 820 220 0 0 {name=l30 lab=PD33}
C {devices/lab_pin.sym} 860 250 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 860 220 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1260 220 0 0 {name=C1 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
T {50 fF: 4.5 ns nominal at 60 uA} 1330 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l33 lab=HRAMP}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 220 0 0 {name=MP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hold-off trip} 1750 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l35 lab=stp_1}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l36 lab=HRAMP}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l37 lab=VDD33}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l38 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MP5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hold-off trip} 70 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 470 0 1 {name=l39 lab=HTRIP}
C {devices/lab_pin.sym} -20 440 0 0 {name=l40 lab=HRAMP}
C {devices/lab_pin.sym} 20 410 0 1 {name=l41 lab=stp_1}
C {devices/lab_pin.sym} 20 440 0 1 {name=l42 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 440 0 0 {name=MN6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hold-off trip} 490 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 410 0 1 {name=l43 lab=HTRIP}
C {devices/lab_pin.sym} 400 440 0 0 {name=l44 lab=HRAMP}
C {devices/lab_pin.sym} 440 470 0 1 {name=l45 lab=stn_1}
C {devices/lab_pin.sym} 440 440 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 440 0 0 {name=MN7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hold-off trip} 910 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 410 0 1 {name=l47 lab=stn_1}
C {devices/lab_pin.sym} 820 440 0 0 {name=l48 lab=HRAMP}
C {devices/lab_pin.sym} 860 470 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 860 440 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 440 0 0 {name=MN8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hysteresis hold-off trip} 1330 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l51 lab=VDD33}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l52 lab=HTRIP}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l53 lab=stn_1}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 440 0 0 {name=MP6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hysteresis hold-off trip} 1750 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l56 lab=HTRIP}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l57 lab=stp_1}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l58 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=MP7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer} 70 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 690 0 1 {name=l59 lab=HTRIPB}
C {devices/lab_pin.sym} -20 660 0 0 {name=l60 lab=HTRIP}
C {devices/lab_pin.sym} 20 630 0 1 {name=l61 lab=VDD33}
C {devices/lab_pin.sym} 20 660 0 1 {name=l62 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 660 0 0 {name=MN9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {buffer} 490 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 630 0 1 {name=l63 lab=HTRIPB}
C {devices/lab_pin.sym} 400 660 0 0 {name=l64 lab=HTRIP}
C {devices/lab_pin.sym} 440 690 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 440 660 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 660 0 0 {name=MP8 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the QG reset switch} 910 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 690 0 1 {name=l67 lab=HEND}
C {devices/lab_pin.sym} 820 660 0 0 {name=l68 lab=HTRIPB}
C {devices/lab_pin.sym} 860 630 0 1 {name=l69 lab=VDD33}
C {devices/lab_pin.sym} 860 660 0 1 {name=l70 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 660 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {slow HEND fall: the 24 um reset device turns off slowly and its channel charge drains to VSS instead of QG} 1330 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l71 lab=HEND}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l72 lab=HTRIPB}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 660 0 0 {name=MP9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {light load on RCH} 1750 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l75 lab=RCHI}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l76 lab=RCH}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l77 lab=VDD33}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l78 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {light load on RCH} 70 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 850 0 1 {name=l79 lab=RCHI}
C {devices/lab_pin.sym} -20 880 0 0 {name=l80 lab=RCH}
C {devices/lab_pin.sym} 20 910 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 20 880 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 880 0 0 {name=MP10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the ramp switch and the reset} 490 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 910 0 1 {name=l83 lab=RCHS}
C {devices/lab_pin.sym} 400 880 0 0 {name=l84 lab=RCHI}
C {devices/lab_pin.sym} 440 850 0 1 {name=l85 lab=VDD33}
C {devices/lab_pin.sym} 440 880 0 1 {name=l86 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 880 0 0 {name=MN12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives the ramp switch and the reset} 910 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 850 0 1 {name=l87 lab=RCHS}
C {devices/lab_pin.sym} 820 880 0 0 {name=l88 lab=RCHI}
C {devices/lab_pin.sym} 860 910 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 860 880 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 880 0 0 {name=MP11 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset: ramp back at VDD33 within 0.5 ns, with an edge slow enough not to pump the Schmitt stack} 1330 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l91 lab=TRAMP}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l92 lab=RCHS}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l93 lab=VDD33}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l94 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 880 0 0 {name=MN13 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ramp switch} 1750 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l95 lab=TRAMP}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l96 lab=RCHS}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l97 lab=TFOOT}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R2 w=1u l=118u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {rppd, 31 kOhm: RC time-out, 3 ns nominal and 2.5 ns or more at ff_hot} 70 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l99 lab=TFOOT}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l101 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 420 1100 0 0 {name=C2 model=cap_cmim w=4.3u l=4.3u m=1 spiceprefix=X}
T {28 fF: 3 ns nominal at 60 uA} 490 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l103 lab=TRAMP}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1100 0 0 {name=MP12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {time-out trip} 910 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l105 lab=stp_2}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l106 lab=TRAMP}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l107 lab=VDD33}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l108 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1100 0 0 {name=MP13 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {time-out trip} 1330 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1130 0 1 {name=l109 lab=TTRIP}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l110 lab=TRAMP}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l111 lab=stp_2}
C {devices/lab_pin.sym} 1280 1100 0 1 {name=l112 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1100 0 0 {name=MN15 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {time-out trip} 1750 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l113 lab=TTRIP}
C {devices/lab_pin.sym} 1660 1100 0 0 {name=l114 lab=TRAMP}
C {devices/lab_pin.sym} 1700 1130 0 1 {name=l115 lab=stn_2}
C {devices/lab_pin.sym} 1700 1100 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MN16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {time-out trip} 70 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l117 lab=stn_2}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l118 lab=TRAMP}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1320 0 0 {name=MN17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hysteresis time-out trip} 490 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1290 0 1 {name=l121 lab=VDD33}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l122 lab=TTRIP}
C {devices/lab_pin.sym} 440 1350 0 1 {name=l123 lab=stn_2}
C {devices/lab_pin.sym} 440 1320 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1320 0 0 {name=MP14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hysteresis time-out trip} 910 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1350 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l126 lab=TTRIP}
C {devices/lab_pin.sym} 860 1290 0 1 {name=l127 lab=stp_2}
C {devices/lab_pin.sym} 860 1320 0 1 {name=l128 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1320 0 0 {name=MP15 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {time-out buffer} 1330 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1350 0 1 {name=l129 lab=TTRIPB}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=l130 lab=TTRIP}
C {devices/lab_pin.sym} 1280 1290 0 1 {name=l131 lab=VDD33}
C {devices/lab_pin.sym} 1280 1320 0 1 {name=l132 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1320 0 0 {name=MN18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {time-out buffer} 1750 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1290 0 1 {name=l133 lab=TTRIPB}
C {devices/lab_pin.sym} 1660 1320 0 0 {name=l134 lab=TTRIP}
C {devices/lab_pin.sym} 1700 1350 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1700 1320 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1540 0 0 {name=MP16 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds TOUT against the CLRB edge coupled through the OAI gates} 70 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l137 lab=TOUT}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l138 lab=TTRIPB}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l139 lab=VDD33}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l140 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1540 0 0 {name=MN19 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds TOUT against the CLRB edge coupled through the OAI gates} 490 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1510 0 1 {name=l141 lab=TOUT}
C {devices/lab_pin.sym} 400 1540 0 0 {name=l142 lab=TTRIPB}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 440 1540 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 1540 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
T {wire load} 910 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 1510 0 1 {name=l145 lab=HRAMP}
C {devices/lab_pin.sym} 840 1570 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 1540 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
T {wire load} 1330 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 1510 0 1 {name=l147 lab=TRAMP}
C {devices/lab_pin.sym} 1260 1570 0 1 {name=l148 lab=VSS}
