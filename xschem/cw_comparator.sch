v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p1 lab=SENSE}
C {devices/ipin.sym} -500 -330 0 0 {name=p2 lab=VCB}
C {devices/ipin.sym} -500 230 0 0 {name=p3 lab=REF}
C {devices/opin.sym} 2660 -200 0 0 {name=p4 lab=DETB}
C {devices/iopin.sym} -500 -700 0 0 {name=p5 lab=VDD33}
C {devices/iopin.sym} -500 340 0 0 {name=p6 lab=VSS}
C {devices/ipin.sym} -500 380 0 0 {name=p7 lab=NBIAS}
C {devices/ipin.sym} -500 420 0 0 {name=p8 lab=PBIAS}
C {devices/ipin.sym} -500 460 0 0 {name=p9 lab=PD33}
C {devices/ipin.sym} -500 500 0 0 {name=p10 lab=PD33B}
T {PBIAS is not used by this cell} -500 540 0 0 0.2 0.2 {}
T {input stage} 0 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 180 0 0 0 {name=Qsense[1:16] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 200 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {16 instances average the 10% area sigma} 210 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 0 0 1 {name=Qref[1:16] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {16 instances average the 10% area sigma} 570 10 0 0 0.2 0.2 {}
N -500 0 160 0 {}
N -500 230 900 230 {}
N 900 230 900 0 {}
N 900 0 740 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 150 0 0 {name=M1 l=1u w=80u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 450 150 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {tail 0.6 mA at ss_hot, 80 units} 470 185 0 0 0.2 0.2 {}
N 200 30 200 80 {}
N 200 80 450 80 {}
N 450 80 560 80 {}
N 560 80 700 80 {}
N 700 80 700 30 {}
N 450 80 450 120 {}
C {devices/lab_pin.sym} 410 150 0 0 {name=l4 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 450 180 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -150 0 1 {name=M2 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {cascode, VCE near 0.65 V} 20 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -150 0 0 {name=M3 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {cascode, VCE near 0.65 V} 720 -115 0 0 0.2 0.2 {}
N 200 -120 200 -90 {}
N 200 -90 200 -75 {}
N 200 -75 200 -30 {}
N 700 -120 700 -90 {}
N 700 -90 700 -75 {}
N 700 -75 700 -30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 -45 0 0 {name=M4 l=1u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 350 -45 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {bleed 22 uA at ss_hot} 270 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 570 -45 0 1 {name=M5 l=1u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 550 -45 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {bleed 22 uA at ss_hot} 550 0 0 0 0.2 0.2 {}
N 200 -75 350 -75 {}
N 700 -75 550 -75 {}
C {devices/lab_pin.sym} 310 -45 0 0 {name=l11 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 590 -45 0 1 {name=l12 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 350 -15 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 550 -15 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 200 -90 80 -90 {}
N 700 -90 820 -90 {}
N 240 -150 450 -150 {}
N 450 -150 660 -150 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 430 -260 0 0 {name=M19 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 450 -260 0 1 {name=l17 sig_type=std_logic lab=VDD33}
T {pass, leaves the ladder unloaded in sleep} 470 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 -100 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 450 -100 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {gates to VSS in sleep} 270 -105 0 0 0.2 0.2 {}
N 450 -230 450 -190 {}
N 450 -190 450 -150 {}
N 450 -150 450 -130 {}
C {devices/lab_pin.sym} 450 -290 0 0 {name=l19 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 410 -260 0 0 {name=l20 sig_type=std_logic lab=PD33}
C {devices/lab_pin.sym} 410 -100 0 0 {name=l21 sig_type=std_logic lab=PD33}
C {devices/lab_pin.sym} 450 -70 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 450 -190 0 1 {name=l23 sig_type=std_logic lab=vcb_internal}
C {sg13g2_pr/rppd.sym} 200 -600 0 0 {name=R1 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.97 kOhm, gain 15 at tt} 220 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -600 0 0 {name=R2 w=2u l=7.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.97 kOhm, gain 15 at tt} 720 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -630 0 0 {name=l24 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 700 -630 0 0 {name=l25 sig_type=std_logic lab=VDD33}
N 200 -570 200 -480 {}
N 200 -480 200 -450 {}
N 200 -450 200 -400 {}
N 200 -400 200 -180 {}
N 700 -570 700 -480 {}
N 700 -480 700 -450 {}
N 700 -450 700 -400 {}
N 700 -400 700 -180 {}
C {sg13g2_pr/npn13G2.sym} 330 -520 0 0 {name=Qclamp_sense[1:4] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 350 -520 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {} 360 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 570 -520 0 1 {name=Qclamp_ref[1:4] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 550 -520 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {} 420 -510 0 0 0.2 0.2 {}
T {swing clamps, 4 each lower the knee} 380 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 350 -550 0 1 {name=l28 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 310 -520 0 0 {name=l29 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 550 -550 0 0 {name=l30 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 590 -520 0 1 {name=l31 sig_type=std_logic lab=VDD33}
N 350 -490 350 -480 {}
N 350 -480 200 -480 {}
N 550 -490 550 -480 {}
N 550 -480 700 -480 {}
N 200 -400 260 -400 {}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l34 sig_type=std_logic lab=load_sense}
N 700 -400 640 -400 {}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l35 sig_type=std_logic lab=load_ref}
T {emitter followers} 1150 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -640 0 0 {name=R3 w=4u l=5.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {0.36 kOhm, keeps follower VCE under 1.4 V} 1320 -650 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -670 0 0 {name=l36 sig_type=std_logic lab=VDD33}
N 1300 -610 1300 -520 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -490 0 0 {name=C7 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {150 fF decoupling} 1320 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 -460 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1180 -400 0 0 {name=Qfollow_sense[1:4] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1200 -400 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {4 average VBE mismatch} 1210 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1420 -400 0 1 {name=Qfollow_ref[1:4] model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1400 -400 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {4 average VBE mismatch} 1270 -390 0 0 0.2 0.2 {}
N 1300 -520 1200 -520 {}
N 1200 -520 1200 -430 {}
N 1300 -520 1400 -520 {}
N 1400 -520 1400 -430 {}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l40 sig_type=std_logic lab=load_sense}
C {devices/lab_pin.sym} 1440 -400 0 1 {name=l41 sig_type=std_logic lab=load_ref}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -220 0 0 {name=M6 l=1u w=40u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -220 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {sink 0.3 mA at ss_hot} 1000 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -220 0 1 {name=M7 l=1u w=40u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -220 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {sink 0.3 mA at ss_hot} 1440 -185 0 0 0.2 0.2 {}
N 1200 -370 1200 -310 {}
N 1200 -310 1200 -250 {}
N 1400 -370 1400 -310 {}
N 1400 -310 1400 -250 {}
C {devices/lab_pin.sym} 1160 -220 0 0 {name=l44 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1440 -220 0 1 {name=l45 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1200 -190 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 -190 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 1200 -310 1140 -310 {}
C {devices/lab_pin.sym} 1140 -310 0 0 {name=l48 sig_type=std_logic lab=follow_sense}
N 1400 -310 1460 -310 {}
C {devices/lab_pin.sym} 1460 -310 0 1 {name=l49 sig_type=std_logic lab=follow_ref}
T {restore stage} 1650 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -100 0 0 {name=M8 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -100 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {restore pair, wide for low offset} 1530 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 -100 0 1 {name=M9 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 -100 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {} 1760 -65 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1660 -100 0 0 {name=l52 sig_type=std_logic lab=follow_sense}
C {devices/lab_pin.sym} 1940 -100 0 1 {name=l53 sig_type=std_logic lab=follow_ref}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 30 0 0 {name=M10 l=1u w=48u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {restore tail 0.35 mA at ss_hot, sets the DETB fall} 1820 65 0 0 0.2 0.2 {}
N 1700 -70 1700 -40 {}
N 1700 -40 1800 -40 {}
N 1900 -70 1900 -40 {}
N 1900 -40 1800 -40 {}
N 1800 -40 1800 0 {}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l55 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1800 60 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -330 0 0 {name=M11 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l57 sig_type=std_logic lab=VDD33}
T {small diode, fast turn-off} 1510 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -330 0 1 {name=M15 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1900 -330 0 0 {name=l58 sig_type=std_logic lab=VDD33}
T {small diode, fast turn-off} 1940 -295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 -360 0 0 {name=l59 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 1900 -360 0 1 {name=l60 sig_type=std_logic lab=VDD33}
N 1700 -300 1700 -230 {}
N 1700 -230 1700 -165 {}
N 1700 -165 1700 -130 {}
N 1900 -300 1900 -230 {}
N 1900 -230 1900 -165 {}
N 1900 -165 1900 -130 {}
N 1660 -330 1640 -330 {}
N 1640 -330 1640 -230 {}
N 1640 -230 1700 -230 {}
N 1940 -330 1960 -330 {}
N 1960 -330 1960 -230 {}
N 1960 -230 1900 -230 {}
C {devices/lab_pin.sym} 1700 -165 0 1 {name=l61 sig_type=std_logic lab=mirror_pull}
C {devices/lab_pin.sym} 1900 -165 0 0 {name=l62 sig_type=std_logic lab=mirror_push}
T {output stage} 2150 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -330 0 0 {name=M12 l=0.45u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 -330 0 1 {name=l63 sig_type=std_logic lab=VDD33}
T {1:1 into the NMOS mirror} 2120 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 -100 0 0 {name=M13 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 -100 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {NMOS diode} 2120 -65 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 -360 0 0 {name=l65 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 2160 -330 0 0 {name=l66 sig_type=std_logic lab=mirror_pull}
C {devices/lab_pin.sym} 2200 -70 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 2200 -300 2200 -230 {}
N 2200 -230 2200 -160 {}
N 2200 -160 2200 -130 {}
N 2160 -100 2140 -100 {}
N 2140 -100 2140 -230 {}
N 2140 -230 2200 -230 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -100 0 0 {name=M14 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -100 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {pull-down, 4x, 1.1 mA peak} 2420 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -330 0 0 {name=M16 l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -330 0 1 {name=l69 sig_type=std_logic lab=VDD33}
T {pull-up, 4x, 1.4 mA at most} 2420 -295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 -360 0 0 {name=l70 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 2360 -330 0 0 {name=l71 sig_type=std_logic lab=mirror_push}
C {devices/lab_pin.sym} 2400 -70 0 0 {name=l72 sig_type=std_logic lab=VSS}
N 2200 -160 2300 -160 {}
N 2300 -160 2300 -100 {}
N 2300 -100 2360 -100 {}
N 2300 -100 2300 20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 50 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2300 50 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {keeps the pull-down off in sleep} 2320 85 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2260 50 0 0 {name=l74 sig_type=std_logic lab=PD33}
C {devices/lab_pin.sym} 2300 80 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2300 -160 0 1 {name=l76 sig_type=std_logic lab=pull_gate}
N 2400 -300 2400 -200 {}
N 2400 -200 2400 -130 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -330 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2560 -330 0 1 {name=l77 sig_type=std_logic lab=VDD33}
T {holds DETB high in sleep} 2580 -295 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2560 -360 0 0 {name=l78 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 2520 -330 0 0 {name=l79 sig_type=std_logic lab=PD33B}
N 2560 -300 2560 -200 {}
N 2400 -200 2560 -200 {}
N 2560 -200 2600 -200 {}
N 2600 -200 2660 -200 {}
C {devices/lab_pin.sym} 200 80 0 0 {name=l81 sig_type=std_logic lab=emitter}
C {devices/lab_pin.sym} 80 -90 0 0 {name=l82 sig_type=std_logic lab=collector_sense}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l83 sig_type=std_logic lab=collector_ref}
C {devices/lab_pin.sym} 1300 -520 0 1 {name=l84 sig_type=std_logic lab=follow_collector}
C {devices/lab_pin.sym} 1800 -40 0 1 {name=l85 sig_type=std_logic lab=restore_tail}
