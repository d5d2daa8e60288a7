v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VREC}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VDD33}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=RCH}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=KEN}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=RG}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=KG}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=VMID}
C {devices/opin.sym} -400 -160 0 0 {name=p9 lab=VL3}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RCH phase chain, 0.1 ns edges into 100 fF} 70 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=RCH1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=RCH}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD33}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RCH gated by VDD33_UP, so no recharge starts while the stacks are forced off} 490 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=RCH1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=RCH}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=RCH_FOOT}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MP2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RCH phase chain} 910 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 30 0 1 {name=l9 lab=RCH2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=RCH1}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l11 lab=VDD33}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RCH phase chain} 1330 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=RCH2}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=RCH1}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MP3 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the RY coupling cap, stiff so that the latch's flip does not kick RCH3 past its rails} 1750 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l17 lab=RCH3}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=RCH2}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l19 lab=VDD33}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=MN3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives the RY coupling cap, stiff so that the latch's flip does not kick RCH3 past its rails} 70 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 190 0 1 {name=l21 lab=RCH3}
C {devices/lab_pin.sym} -20 220 0 0 {name=l22 lab=RCH2}
C {devices/lab_pin.sym} 20 250 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 220 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 220 0 0 {name=MP4 l=0.45u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the RYB coupling cap, stiff against the latch's kick} 490 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 250 0 1 {name=l25 lab=RCH4}
C {devices/lab_pin.sym} 400 220 0 0 {name=l26 lab=RCH3}
C {devices/lab_pin.sym} 440 190 0 1 {name=l27 lab=VDD33}
C {devices/lab_pin.sym} 440 220 0 1 {name=l28 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 220 0 0 {name=MN4 l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {drives the RYB coupling cap, stiff against the latch's kick} 910 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 190 0 1 {name=l29 lab=RCH4}
C {devices/lab_pin.sym} 820 220 0 0 {name=l30 lab=RCH3}
C {devices/lab_pin.sym} 860 250 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 860 220 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 220 0 0 {name=MP5 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RY pull-down on between RY falling and RY rising} 1330 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l33 lab=nor_1}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l34 lab=RCH1}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l35 lab=VDD33}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l36 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 220 0 0 {name=MP6 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RY pull-down on between RY falling and RY rising} 1750 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l37 lab=RYON}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l38 lab=RCH3}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l39 lab=nor_1}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l40 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=MN5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RY pull-down on between RY falling and RY rising} 70 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 410 0 1 {name=l41 lab=RYON}
C {devices/lab_pin.sym} -20 440 0 0 {name=l42 lab=RCH1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 440 0 0 {name=MN6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RY pull-down on between RY falling and RY rising} 490 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 410 0 1 {name=l45 lab=RYON}
C {devices/lab_pin.sym} 400 440 0 0 {name=l46 lab=RCH3}
C {devices/lab_pin.sym} 440 470 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 440 440 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 440 0 0 {name=MP7 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RYB pull-down on outside the RCH pulse} 910 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 470 0 1 {name=l49 lab=nor_2}
C {devices/lab_pin.sym} 820 440 0 0 {name=l50 lab=RCH}
C {devices/lab_pin.sym} 860 410 0 1 {name=l51 lab=VDD33}
C {devices/lab_pin.sym} 860 440 0 1 {name=l52 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 440 0 0 {name=MP8 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RYB pull-down on outside the RCH pulse} 1330 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l53 lab=RYBON}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l54 lab=RCH4}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l55 lab=nor_2}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l56 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 440 0 0 {name=MN7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RYB pull-down on outside the RCH pulse} 1750 400 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l57 lab=RYBON}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l58 lab=RCH}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MN8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RYB pull-down on outside the RCH pulse} 70 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 630 0 1 {name=l61 lab=RYBON}
C {devices/lab_pin.sym} -20 660 0 0 {name=l62 lab=RCH4}
C {devices/lab_pin.sym} 20 690 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 660 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 660 0 0 {name=MP9 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RG latch} 490 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 690 0 1 {name=l65 lab=RY}
C {devices/lab_pin.sym} 400 660 0 0 {name=l66 lab=RYB}
C {devices/lab_pin.sym} 440 630 0 1 {name=l67 lab=VREC}
C {devices/lab_pin.sym} 440 660 0 1 {name=l68 lab=VREC}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 660 0 0 {name=MN9 l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {latch hold at VLOW, 6 um: a faster RY fall hurries RYB and the RG finish, which raises the recharge cascode VDS} 910 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 630 0 1 {name=l69 lab=RY}
C {devices/lab_pin.sym} 820 660 0 0 {name=l70 lab=RYB}
C {devices/lab_pin.sym} 860 690 0 1 {name=l71 lab=VLOW}
C {devices/lab_pin.sym} 860 660 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 660 0 0 {name=MP10 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp: low level stops at VMID plus a threshold} 1330 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l73 lab=RY_CLAMP}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l74 lab=VMID}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l75 lab=RY}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l76 lab=RY}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 660 0 0 {name=MN10 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode on VL3, so it holds off with VDD33 absent} 1750 620 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l77 lab=RY_CLAMP}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l78 lab=VL3}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l79 lab=RY_FOOT}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MN11 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RG pull-down, gated after the coupling edge} 70 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 850 0 1 {name=l81 lab=RY_FOOT}
C {devices/lab_pin.sym} -20 880 0 0 {name=l82 lab=RYON}
C {devices/lab_pin.sym} 20 910 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 880 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 880 0 0 {name=MN12 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half-size dummy: cancels the switch's kick on the foot node} 490 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 850 0 1 {name=l85 lab=RY_FOOT}
C {devices/lab_pin.sym} 400 880 0 0 {name=l86 lab=RYBON}
C {devices/lab_pin.sym} 440 910 0 1 {name=l87 lab=RY_FOOT}
C {devices/lab_pin.sym} 440 880 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 880 0 0 {name=MP11 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RG latch} 910 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 910 0 1 {name=l89 lab=RYB}
C {devices/lab_pin.sym} 820 880 0 0 {name=l90 lab=RY}
C {devices/lab_pin.sym} 860 850 0 1 {name=l91 lab=VREC}
C {devices/lab_pin.sym} 860 880 0 1 {name=l92 lab=VREC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 880 0 0 {name=MN13 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {latch hold at VLOW, 2 um: RYB is back at VLOW within a short cycle, so the RG finish after a recharge-struck avalanche comes no earlier than after a regular one} 1330 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l93 lab=RYB}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l94 lab=RY}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l95 lab=VLOW}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 880 0 0 {name=MP12 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp: low level stops at VMID plus a threshold} 1750 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l97 lab=RYB_CLAMP}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l98 lab=VMID}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l99 lab=RYB}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l100 lab=RYB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MN14 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode on VL3, so it holds off with VDD33 absent} 70 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l101 lab=RYB_CLAMP}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l102 lab=VL3}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l103 lab=RYB_FOOT}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1100 0 0 {name=MN15 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RG pull-down, gated after the coupling edge} 490 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l105 lab=RYB_FOOT}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l106 lab=RYBON}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1100 0 0 {name=MN16 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half-size dummy: cancels the switch's kick on the foot node} 910 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l109 lab=RYB_FOOT}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l110 lab=RYON}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l111 lab=RYB_FOOT}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1260 1100 0 0 {name=C1 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
T {100 fF: 2 V step on RY flips the latch} 1330 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l113 lab=RY}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l114 lab=RCH3}
C {sg13g2_pr/cap_cmim.sym} 1680 1100 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {150 fF: 2 V step on RYB with the RG driver gates on it} 1750 1060 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 1070 0 1 {name=l115 lab=RYB}
C {devices/lab_pin.sym} 1680 1130 0 1 {name=l116 lab=RCH4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=MP13 l=0.45u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RG pull-up: switch off within 0.2 ns} 70 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l117 lab=RG}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l118 lab=RYB}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l119 lab=VREC}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l120 lab=VREC}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1320 0 0 {name=MP14 l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RG clamp: fast first part of the fall, charge to VSS} 490 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1350 0 1 {name=l121 lab=RGZ}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l122 lab=VMID}
C {devices/lab_pin.sym} 440 1290 0 1 {name=l123 lab=RG}
C {devices/lab_pin.sym} 440 1320 0 1 {name=l124 lab=RG}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1320 0 0 {name=MN17 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RG cascode, 3 mA} 910 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1290 0 1 {name=l125 lab=RGZ}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l126 lab=VL3}
C {devices/lab_pin.sym} 860 1350 0 1 {name=l127 lab=RGW}
C {devices/lab_pin.sym} 860 1320 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1320 0 0 {name=MN18 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RG pull-down switch, 3 mA} 1330 1280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1290 0 1 {name=l129 lab=RGW}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=l130 lab=RCH}
C {devices/lab_pin.sym} 1280 1350 0 1 {name=l131 lab=RGW_FOOT}
C {devices/lab_pin.sym} 1280 1320 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/rhigh.sym} 420 1540 0 0 {name=R1 w=0.5u l=300u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {default off without VDD33, 900 kOhm, 3 uA into VLOW} 490 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l141 lab=VREC}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l142 lab=RG}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1540 0 0 {name=MP15 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {KEN phase chain} 910 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l143 lab=KEN1}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l144 lab=KEN}
C {devices/lab_pin.sym} 860 1510 0 1 {name=l145 lab=VDD33}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l146 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1540 0 0 {name=MN21 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {KEN phase chain} 1330 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l147 lab=KEN1}
C {devices/lab_pin.sym} 1240 1540 0 0 {name=l148 lab=KEN}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l149 lab=KEN_FOOT}
C {devices/lab_pin.sym} 1280 1540 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1540 0 0 {name=MP16 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {KEN phase chain} 1750 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l151 lab=KEN2}
C {devices/lab_pin.sym} 1660 1540 0 0 {name=l152 lab=KEN1}
C {devices/lab_pin.sym} 1700 1510 0 1 {name=l153 lab=VDD33}
C {devices/lab_pin.sym} 1700 1540 0 1 {name=l154 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=MN22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {KEN phase chain} 70 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l155 lab=KEN2}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l156 lab=KEN1}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1760 0 0 {name=MP17 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {KEN phase chain, drives the KG coupling cap} 490 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1790 0 1 {name=l159 lab=KEN3}
C {devices/lab_pin.sym} 400 1760 0 0 {name=l160 lab=KEN2}
C {devices/lab_pin.sym} 440 1730 0 1 {name=l161 lab=VDD33}
C {devices/lab_pin.sym} 440 1760 0 1 {name=l162 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1760 0 0 {name=MN23 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {KEN phase chain, drives the KG coupling cap} 910 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1730 0 1 {name=l163 lab=KEN3}
C {devices/lab_pin.sym} 820 1760 0 0 {name=l164 lab=KEN2}
C {devices/lab_pin.sym} 860 1790 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 860 1760 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1760 0 0 {name=MP18 l=0.45u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {KEN phase chain, drives the KGB coupling cap} 1330 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1790 0 1 {name=l167 lab=KEN4}
C {devices/lab_pin.sym} 1240 1760 0 0 {name=l168 lab=KEN3}
C {devices/lab_pin.sym} 1280 1730 0 1 {name=l169 lab=VDD33}
C {devices/lab_pin.sym} 1280 1760 0 1 {name=l170 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1760 0 0 {name=MN24 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {KEN phase chain, drives the KGB coupling cap} 1750 1720 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 1730 0 1 {name=l171 lab=KEN4}
C {devices/lab_pin.sym} 1660 1760 0 0 {name=l172 lab=KEN3}
C {devices/lab_pin.sym} 1700 1790 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 1700 1760 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1980 0 0 {name=MP19 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {KG pull-down on between KG falling and KG rising} 70 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l175 lab=nor_3}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l176 lab=KEN1}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l177 lab=VDD33}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l178 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1980 0 0 {name=MP20 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {KG pull-down on between KG falling and KG rising} 490 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 2010 0 1 {name=l179 lab=KGON}
C {devices/lab_pin.sym} 400 1980 0 0 {name=l180 lab=KEN3}
C {devices/lab_pin.sym} 440 1950 0 1 {name=l181 lab=nor_3}
C {devices/lab_pin.sym} 440 1980 0 1 {name=l182 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1980 0 0 {name=MN25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {KG pull-down on between KG falling and KG rising} 910 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 1950 0 1 {name=l183 lab=KGON}
C {devices/lab_pin.sym} 820 1980 0 0 {name=l184 lab=KEN1}
C {devices/lab_pin.sym} 860 2010 0 1 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 860 1980 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1980 0 0 {name=MN26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {KG pull-down on between KG falling and KG rising} 1330 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l187 lab=KGON}
C {devices/lab_pin.sym} 1240 1980 0 0 {name=l188 lab=KEN3}
C {devices/lab_pin.sym} 1280 2010 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 1280 1980 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1980 0 0 {name=MP21 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {KGB pull-down on outside KEN} 1750 1940 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 2010 0 1 {name=l191 lab=nor_4}
C {devices/lab_pin.sym} 1660 1980 0 0 {name=l192 lab=KEN}
C {devices/lab_pin.sym} 1700 1950 0 1 {name=l193 lab=VDD33}
C {devices/lab_pin.sym} 1700 1980 0 1 {name=l194 lab=VDD33}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=MP22 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {KGB pull-down on outside KEN} 70 2160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l195 lab=KGBON}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l196 lab=KEN4}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l197 lab=nor_4}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l198 lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2200 0 0 {name=MN27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {KGB pull-down on outside KEN} 490 2160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 2170 0 1 {name=l199 lab=KGBON}
C {devices/lab_pin.sym} 400 2200 0 0 {name=l200 lab=KEN}
C {devices/lab_pin.sym} 440 2230 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 440 2200 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2200 0 0 {name=MN28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {KGB pull-down on outside KEN} 910 2160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 2170 0 1 {name=l203 lab=KGBON}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l204 lab=KEN4}
C {devices/lab_pin.sym} 860 2230 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 860 2200 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2200 0 0 {name=MP23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {KG latch} 1330 2160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 2230 0 1 {name=l207 lab=KG}
C {devices/lab_pin.sym} 1240 2200 0 0 {name=l208 lab=KGB}
C {devices/lab_pin.sym} 1280 2170 0 1 {name=l209 lab=VREC}
C {devices/lab_pin.sym} 1280 2200 0 1 {name=l210 lab=VREC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2200 0 0 {name=MP24 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp: low level stops at VMID plus a threshold} 1750 2160 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 2230 0 1 {name=l211 lab=KG_CLAMP}
C {devices/lab_pin.sym} 1660 2200 0 0 {name=l212 lab=VMID}
C {devices/lab_pin.sym} 1700 2170 0 1 {name=l213 lab=KG}
C {devices/lab_pin.sym} 1700 2200 0 1 {name=l214 lab=KG}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2420 0 0 {name=MN29 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode on VL3, so it holds off with VDD33 absent} 70 2380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l215 lab=KG_CLAMP}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l216 lab=VL3}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l217 lab=KG_FOOT}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2420 0 0 {name=MN30 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {KG pull-down, gated after the coupling edge} 490 2380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 2390 0 1 {name=l219 lab=KG_FOOT}
C {devices/lab_pin.sym} 400 2420 0 0 {name=l220 lab=KGON}
C {devices/lab_pin.sym} 440 2450 0 1 {name=l221 lab=VSS}
C {devices/lab_pin.sym} 440 2420 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2420 0 0 {name=MN31 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half-size dummy: cancels the switch's kick on the foot node} 910 2380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 2390 0 1 {name=l223 lab=KG_FOOT}
C {devices/lab_pin.sym} 820 2420 0 0 {name=l224 lab=KGBON}
C {devices/lab_pin.sym} 860 2450 0 1 {name=l225 lab=KG_FOOT}
C {devices/lab_pin.sym} 860 2420 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2420 0 0 {name=MP25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {KG latch} 1330 2380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 2450 0 1 {name=l227 lab=KGB}
C {devices/lab_pin.sym} 1240 2420 0 0 {name=l228 lab=KG}
C {devices/lab_pin.sym} 1280 2390 0 1 {name=l229 lab=VREC}
C {devices/lab_pin.sym} 1280 2420 0 1 {name=l230 lab=VREC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2420 0 0 {name=MN32 l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {latch hold at VLOW, long so that it leaks little with its gate at VMID plus a threshold} 1750 2380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 2390 0 1 {name=l231 lab=KGB}
C {devices/lab_pin.sym} 1660 2420 0 0 {name=l232 lab=KG}
C {devices/lab_pin.sym} 1700 2450 0 1 {name=l233 lab=VLOW}
C {devices/lab_pin.sym} 1700 2420 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2640 0 0 {name=MP26 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp: low level stops at VMID plus a threshold} 70 2600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l235 lab=KGB_CLAMP}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l236 lab=VMID}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l237 lab=KGB}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l238 lab=KGB}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2640 0 0 {name=MN33 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode on VL3, so it holds off with VDD33 absent} 490 2600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 2610 0 1 {name=l239 lab=KGB_CLAMP}
C {devices/lab_pin.sym} 400 2640 0 0 {name=l240 lab=VL3}
C {devices/lab_pin.sym} 440 2670 0 1 {name=l241 lab=KGB_FOOT}
C {devices/lab_pin.sym} 440 2640 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2640 0 0 {name=MN34 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {KG pull-down, gated after the coupling edge} 910 2600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 2610 0 1 {name=l243 lab=KGB_FOOT}
C {devices/lab_pin.sym} 820 2640 0 0 {name=l244 lab=KGBON}
C {devices/lab_pin.sym} 860 2670 0 1 {name=l245 lab=VSS}
C {devices/lab_pin.sym} 860 2640 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2640 0 0 {name=MN35 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half-size dummy: cancels the switch's kick on the foot node} 1330 2600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 2610 0 1 {name=l247 lab=KGB_FOOT}
C {devices/lab_pin.sym} 1240 2640 0 0 {name=l248 lab=KGON}
C {devices/lab_pin.sym} 1280 2670 0 1 {name=l249 lab=KGB_FOOT}
C {devices/lab_pin.sym} 1280 2640 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 2640 0 0 {name=C3 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
T {100 fF: 2 V step on KG, keeper off before CAT falls} 1750 2600 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 2610 0 1 {name=l251 lab=KG}
C {devices/lab_pin.sym} 1680 2670 0 1 {name=l252 lab=KEN3}
C {sg13g2_pr/cap_cmim.sym} 0 2860 0 0 {name=C4 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
T {60 fF: 2 V step on KGB flips the latch} 70 2820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l253 lab=KGB}
C {devices/lab_pin.sym} 0 2890 0 1 {name=l254 lab=KEN4}
C {sg13g2_pr/rhigh.sym} 420 2860 0 0 {name=R2 w=0.5u l=300u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {default off without VDD33, 900 kOhm, 3 uA into VMID} 490 2820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 2830 0 1 {name=l255 lab=VREC}
C {devices/lab_pin.sym} 420 2890 0 1 {name=l256 lab=KG}
C {sg13g2_pr/rhigh.sym} 840 2860 0 0 {name=R3 w=1u l=2.9u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {VMID ladder unit, 150 uA} 910 2820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 2830 0 1 {name=l257 lab=VREC}
C {devices/lab_pin.sym} 840 2890 0 1 {name=l258 lab=VL1}
C {sg13g2_pr/rhigh.sym} 1260 2860 0 0 {name=R4 w=1u l=2.9u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {VMID ladder unit, 150 uA} 1330 2820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 2830 0 1 {name=l259 lab=VL1}
C {devices/lab_pin.sym} 1260 2890 0 1 {name=l260 lab=VL2}
C {sg13g2_pr/rhigh.sym} 1680 2860 0 0 {name=R5 w=1u l=2.9u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {VMID ladder unit, 150 uA} 1750 2820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 2830 0 1 {name=l261 lab=VL2}
C {devices/lab_pin.sym} 1680 2890 0 1 {name=l262 lab=VL3}
C {sg13g2_pr/rhigh.sym} 0 3080 0 0 {name=R6 w=1u l=2.9u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {VMID ladder unit, 150 uA} 70 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 3050 0 1 {name=l263 lab=VL3}
C {devices/lab_pin.sym} 0 3110 0 1 {name=l264 lab=VL4}
C {sg13g2_pr/rhigh.sym} 420 3080 0 0 {name=R7 w=1u l=2.9u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {VMID ladder unit, 150 uA} 490 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 3050 0 1 {name=l265 lab=VL4}
C {devices/lab_pin.sym} 420 3110 0 1 {name=l266 lab=VMID}
C {sg13g2_pr/rhigh.sym} 840 3080 0 0 {name=R8 w=1u l=2.9u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {VMID ladder unit, 150 uA} 910 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 3050 0 1 {name=l267 lab=VMID}
C {devices/lab_pin.sym} 840 3110 0 1 {name=l268 lab=VB1}
C {sg13g2_pr/rhigh.sym} 1260 3080 0 0 {name=R9 w=1u l=2.9u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {VMID ladder unit, 150 uA} 1330 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 3050 0 1 {name=l269 lab=VB1}
C {devices/lab_pin.sym} 1260 3110 0 1 {name=l270 lab=VB2}
C {sg13g2_pr/rhigh.sym} 1680 3080 0 0 {name=R10 w=1u l=1.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {short bottom unit: VMID at 0.34 VREC, so RM stays within 3.6 V of CAT at ff_hot while counting} 1750 3040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 3050 0 1 {name=l271 lab=VB2}
C {devices/lab_pin.sym} 1680 3110 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=C5 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
T {2.5 pF of 20: each quench moves about 3 pC through the cascode's gate} 70 3260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 3270 0 1 {name=l273 lab=VREC}
C {devices/lab_pin.sym} 0 3330 0 1 {name=l274 lab=VMID}
C {sg13g2_pr/cap_cmim.sym} 420 3300 0 0 {name=C6 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
T {2.5 pF of 20: each quench moves about 3 pC through the cascode's gate} 490 3260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 3270 0 1 {name=l275 lab=VREC}
C {devices/lab_pin.sym} 420 3330 0 1 {name=l276 lab=VMID}
C {sg13g2_pr/cap_cmim.sym} 840 3300 0 0 {name=C7 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
T {2.5 pF of 20: each quench moves about 3 pC through the cascode's gate} 910 3260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 3270 0 1 {name=l277 lab=VREC}
C {devices/lab_pin.sym} 840 3330 0 1 {name=l278 lab=VMID}
C {sg13g2_pr/cap_cmim.sym} 1260 3300 0 0 {name=C8 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
T {2.5 pF of 20: each quench moves about 3 pC through the cascode's gate} 1330 3260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 3270 0 1 {name=l279 lab=VMID}
C {devices/lab_pin.sym} 1260 3330 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 3300 0 0 {name=C9 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
T {2.5 pF of 20: each quench moves about 3 pC through the cascode's gate} 1750 3260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 3270 0 1 {name=l281 lab=VMID}
C {devices/lab_pin.sym} 1680 3330 0 1 {name=l282 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 3520 0 0 {name=C10 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
T {2.5 pF of 20: each quench moves about 3 pC through the cascode's gate} 70 3480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 3490 0 1 {name=l283 lab=VMID}
C {devices/lab_pin.sym} 0 3550 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 420 3520 0 0 {name=C11 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
T {2.5 pF of 20: each quench moves about 3 pC through the cascode's gate} 490 3480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 3490 0 1 {name=l285 lab=VMID}
C {devices/lab_pin.sym} 420 3550 0 1 {name=l286 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 3520 0 0 {name=C12 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
T {2.5 pF of 20: each quench moves about 3 pC through the cascode's gate} 910 3480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 3490 0 1 {name=l287 lab=VMID}
C {devices/lab_pin.sym} 840 3550 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 3520 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {wire load} 1330 3480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 3490 0 1 {name=l289 lab=RG}
C {devices/lab_pin.sym} 1260 3550 0 1 {name=l290 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 3520 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
T {wire load} 1750 3480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 3490 0 1 {name=l291 lab=KG}
C {devices/lab_pin.sym} 1680 3550 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1260 3740 0 0 {name=C13 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
T {1.5 pF to VREC and 1.0 pF to VSS: VL3 holds its 0.6 VREC through fast VREC ramps} 1330 3700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 3710 0 1 {name=l293 lab=VREC}
C {devices/lab_pin.sym} 1260 3770 0 1 {name=l294 lab=VL3}
C {sg13g2_pr/cap_cmim.sym} 1680 3740 0 0 {name=C17 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 3710 0 1 {name=l293b lab=VL3}
C {devices/lab_pin.sym} 1680 3770 0 1 {name=l294b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=MN20 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RG finish to VLOW, 4 um: CAT leaves 0 V before RG reaches VLOW, so the recharge cascode stays under 3.6 V; switch at VREC-VLOW, 3.4 V or less} 70 1500 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l137 lab=RG}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l138 lab=RYB}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l139 lab=VLOW}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 3960 0 0 {name=R11 w=0.5u l=300u model=rhigh body=VSS b=0 m=1 spiceprefix=X}
T {PRESENCE at VREC while VDD33 is missing} 70 3920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 3930 0 1 {name=lR11t lab=VREC}
C {devices/lab_pin.sym} 0 3990 0 1 {name=lR11b lab=PRESENCE}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3960 0 0 {name=MP27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamp: low level stops at VMID plus a threshold} 490 3920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 3990 0 1 {name=lMP27d lab=PRESENCE_CLAMP}
C {devices/lab_pin.sym} 400 3960 0 0 {name=lMP27g lab=VMID}
C {devices/lab_pin.sym} 440 3930 0 1 {name=lMP27s lab=PRESENCE}
C {devices/lab_pin.sym} 440 3960 0 1 {name=lMP27b lab=PRESENCE}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3960 0 0 {name=MN36 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode on VL3} 910 3920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 3930 0 1 {name=lMN36d lab=PRESENCE_CLAMP}
C {devices/lab_pin.sym} 820 3960 0 0 {name=lMN36g lab=VL3}
C {devices/lab_pin.sym} 860 3990 0 1 {name=lMN36s lab=PRESENCE_FOOT}
C {devices/lab_pin.sym} 860 3960 0 1 {name=lMN36b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3960 0 0 {name=MN37 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {VDD33 up: PRESENCE low} 1330 3920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 3930 0 1 {name=lMN37d lab=PRESENCE_FOOT}
C {devices/lab_pin.sym} 1240 3960 0 0 {name=lMN37g lab=VDD33_UP}
C {devices/lab_pin.sym} 1280 3990 0 1 {name=lMN37s lab=VSS}
C {devices/lab_pin.sym} 1280 3960 0 1 {name=lMN37b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3960 0 0 {name=MP28 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {VDD33 present: FORCE_OFF at VREC, forcing released} 1750 3920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 3990 0 1 {name=lMP28d lab=FORCE_OFF}
C {devices/lab_pin.sym} 1660 3960 0 0 {name=lMP28g lab=PRESENCE}
C {devices/lab_pin.sym} 1700 3930 0 1 {name=lMP28s lab=VREC}
C {devices/lab_pin.sym} 1700 3960 0 1 {name=lMP28b lab=VREC}
C {sg13g2_pr/rhigh.sym} 0 4180 0 0 {name=R12 w=0.5u l=300u model=rhigh body=VSS b=0 m=1 spiceprefix=X}
T {FORCE_OFF low while VDD33 is missing} 70 4140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 4150 0 1 {name=lR12t lab=FORCE_OFF}
C {devices/lab_pin.sym} 0 4210 0 1 {name=lR12b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 420 4180 0 0 {name=C14 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {200 fF: FORCE_OFF stays low on a VREC ramp} 490 4140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 4150 0 1 {name=lC14t lab=FORCE_OFF}
C {devices/lab_pin.sym} 420 4210 0 1 {name=lC16b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4180 0 0 {name=MP29 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {three diodes: FORCE_OFF no lower than VREC less 3 V} 910 4140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 4210 0 1 {name=lMP29d lab=FORCE_DIODE1}
C {devices/lab_pin.sym} 820 4180 0 0 {name=lMP29g lab=FORCE_DIODE1}
C {devices/lab_pin.sym} 860 4150 0 1 {name=lMP29s lab=VREC}
C {devices/lab_pin.sym} 860 4180 0 1 {name=lMP29b lab=VREC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 4180 0 0 {name=MP30 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second diode} 1330 4140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 4210 0 1 {name=lMP30d lab=FORCE_DIODE2}
C {devices/lab_pin.sym} 1240 4180 0 0 {name=lMP30g lab=FORCE_DIODE2}
C {devices/lab_pin.sym} 1280 4150 0 1 {name=lMP30s lab=FORCE_DIODE1}
C {devices/lab_pin.sym} 1280 4180 0 1 {name=lMP30b lab=FORCE_DIODE1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 4180 0 0 {name=MP31 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {third diode} 1750 4140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 4210 0 1 {name=lMP31d lab=FORCE_OFF}
C {devices/lab_pin.sym} 1660 4180 0 0 {name=lMP31g lab=FORCE_OFF}
C {devices/lab_pin.sym} 1700 4150 0 1 {name=lMP31s lab=FORCE_DIODE2}
C {devices/lab_pin.sym} 1700 4180 0 1 {name=lMP31b lab=FORCE_DIODE2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4400 0 0 {name=MP32 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {no VDD33: sets RY, so RYB releases RG} 70 4360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 4430 0 1 {name=lMP32d lab=RY}
C {devices/lab_pin.sym} -20 4400 0 0 {name=lMP32g lab=FORCE_OFF}
C {devices/lab_pin.sym} 20 4370 0 1 {name=lMP32s lab=VREC}
C {devices/lab_pin.sym} 20 4400 0 1 {name=lMP32b lab=VREC}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4400 0 0 {name=MP33 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {no VDD33: switch off} 490 4360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 4430 0 1 {name=lMP33d lab=RG}
C {devices/lab_pin.sym} 400 4400 0 0 {name=lMP33g lab=FORCE_OFF}
C {devices/lab_pin.sym} 440 4370 0 1 {name=lMP33s lab=VREC}
C {devices/lab_pin.sym} 440 4400 0 1 {name=lMP33b lab=VREC}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4400 0 0 {name=MP34 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {no VDD33: keeper off} 910 4360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 4430 0 1 {name=lMP34d lab=KG}
C {devices/lab_pin.sym} 820 4400 0 0 {name=lMP34g lab=FORCE_OFF}
C {devices/lab_pin.sym} 860 4370 0 1 {name=lMP34s lab=VREC}
C {devices/lab_pin.sym} 860 4400 0 1 {name=lMP34b lab=VREC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 4400 0 0 {name=MP35 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {VDD33_UP once VDD33 passes VMID plus a threshold, so the
quench cascode's gate can hold CAT before the stacks are released} 1330 4360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 4430 0 1 {name=lMP35d lab=VDD33_UP}
C {devices/lab_pin.sym} 1240 4400 0 0 {name=lMP35g lab=VMID}
C {devices/lab_pin.sym} 1280 4370 0 1 {name=lMP35s lab=VDD33}
C {devices/lab_pin.sym} 1280 4400 0 1 {name=lMP35b lab=VDD33}
C {sg13g2_pr/rhigh.sym} 1680 4400 0 0 {name=R13 w=0.5u l=2000u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {5 MOhm: under 1 uA from VDD33 in sleep} 1750 4360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 4370 0 1 {name=lR13t lab=VDD33_UP}
C {devices/lab_pin.sym} 1680 4430 0 1 {name=lR13b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4620 0 0 {name=MN39 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RCH gate} 70 4580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 4590 0 1 {name=lMN39d lab=RCH_FOOT}
C {devices/lab_pin.sym} -20 4620 0 0 {name=lMN39g lab=VDD33_UP}
C {devices/lab_pin.sym} 20 4650 0 1 {name=lMN39s lab=VSS}
C {devices/lab_pin.sym} 20 4620 0 1 {name=lMN39b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4620 0 0 {name=MP36 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RCH gate} 490 4580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 4650 0 1 {name=lMP36d lab=RCH1}
C {devices/lab_pin.sym} 400 4620 0 0 {name=lMP36g lab=VDD33_UP}
C {devices/lab_pin.sym} 440 4590 0 1 {name=lMP36s lab=VDD33}
C {devices/lab_pin.sym} 440 4620 0 1 {name=lMP36b lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4620 0 0 {name=MN40 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {KEN gate} 910 4580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 4590 0 1 {name=lMN40d lab=KEN_FOOT}
C {devices/lab_pin.sym} 820 4620 0 0 {name=lMN40g lab=VDD33_UP}
C {devices/lab_pin.sym} 860 4650 0 1 {name=lMN40s lab=VSS}
C {devices/lab_pin.sym} 860 4620 0 1 {name=lMN40b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 4620 0 0 {name=MP37 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {KEN gate} 1330 4580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 4650 0 1 {name=lMP37d lab=KEN1}
C {devices/lab_pin.sym} 1240 4620 0 0 {name=lMP37g lab=VDD33_UP}
C {devices/lab_pin.sym} 1280 4590 0 1 {name=lMP37s lab=VDD33}
C {devices/lab_pin.sym} 1280 4620 0 1 {name=lMP37b lab=VDD33}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4620 0 0 {name=MN41 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {RG pull-down gate, wide to keep the RG fall} 1750 4580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 4590 0 1 {name=lMN41d lab=RGW_FOOT}
C {devices/lab_pin.sym} 1660 4620 0 0 {name=lMN41g lab=VDD33_UP}
C {devices/lab_pin.sym} 1700 4650 0 1 {name=lMN41s lab=VSS}
C {devices/lab_pin.sym} 1700 4620 0 1 {name=lMN41b lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 4840 0 0 {name=C16 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {600 fF: holds VDD33_UP against the kicks of the gates it drives} 70 4800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 4810 0 1 {name=lC16t lab=VDD33_UP}
C {devices/lab_pin.sym} 0 4870 0 1 {name=lC16b lab=VSS}
T {VLOW, the low rail of the RG finish and the latch holds: a PMOS follower that sinks their charge to VSS,
biased from a replica diode under VMID, so that VMID carries no switching charge} 2400 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 -200 0 0 {name=lvm1 lab=VMID}
N 2400 -200 2650 -200 {lab=VMID}
C {sg13g2_pr/cap_cmim.sym} 2480 -140 0 0 {name=C18 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF to VMID: holds the follower's
gate through VLOW's steps} 2340 -120 0 0 0.15 0.15 {}
N 2480 -200 2480 -170 {lab=VMID}
N 2480 -110 2480 -80 {lab=VLOW_BIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -140 0 0 {name=MP38 l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica diode, the follower's size on 1 uA: at an eighth
of its density it sets VLOW 0.07 to 0.09 V above VMID, so RYB's
dips at the RCH edges stay within 3.6 V of VREC} 2660 -310 0 0 0.15 0.15 {}
N 2620 -200 2620 -170 {lab=VMID}
N 2620 -140 2650 -140 {lab=VMID}
N 2650 -140 2650 -200 {lab=VMID}
N 2580 -140 2580 -80 {lab=VLOW_BIAS}
N 2620 -110 2620 -80 {lab=VLOW_BIAS}
N 2480 -80 2800 -80 {lab=VLOW_BIAS}
C {sg13g2_pr/rhigh.sym} 2620 0 0 0 {name=R14 w=0.5u l=400u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {1.2 MOhm: 1 uA} 2640 -10 0 0 0.15 0.15 {}
N 2620 -80 2620 -30 {lab=VLOW_BIAS}
N 2620 30 2620 80 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 -80 0 0 {name=MP39 l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower on 8 uA: sinks the RG finish
(1 mA for 0.7 ns) to VSS} 2880 -60 0 0 0.15 0.15 {}
N 2840 -50 2840 80 {lab=VSS}
N 2840 -110 2840 -140 {lab=VLOW}
N 2840 -80 2870 -80 {lab=VLOW}
N 2870 -80 2870 -140 {lab=VLOW}
N 2840 -140 3200 -140 {lab=VLOW}
C {devices/lab_pin.sym} 2940 -260 0 0 {name=lvr1 lab=VREC}
N 2940 -260 3100 -260 {lab=VREC}
C {sg13g2_pr/rhigh.sym} 2980 -200 0 0 {name=R15 w=0.5u l=150u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {450 kOhm: 8 uA idle} 2880 -190 0 0 0.15 0.15 {}
N 2980 -260 2980 -230 {lab=VREC}
N 2980 -170 2980 -140 {lab=VLOW}
C {sg13g2_pr/cap_cmim.sym} 3100 -200 0 0 {name=C19 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
N 3100 -260 3100 -230 {lab=VREC}
N 3100 -170 3100 -140 {lab=VLOW}
C {sg13g2_pr/cap_cmim.sym} 3100 -50 0 0 {name=C20 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
T {1.9 pF to VREC and 3.0 pF to VSS: takes
the RG finish, and follows a VREC ramp as VMID does} 3130 -30 0 0 0.15 0.15 {}
N 3100 -140 3100 -80 {lab=VLOW}
N 3100 -20 3100 80 {lab=VSS}
N 2620 80 3100 80 {lab=VSS}
C {devices/lab_pin.sym} 2620 80 0 0 {name=lvs1 lab=VSS}
C {devices/lab_pin.sym} 3200 -140 0 1 {name=lvl1 lab=VLOW}
C {devices/lab_wire.sym} 2720 -80 0 0 {name=lvb1 lab=VLOW_BIAS}
