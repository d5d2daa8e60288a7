v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD33}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=PD33}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=PD33B}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=NBIAS}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=PBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PD33}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ref_top}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD33}
T {reference switch, off in sleep, 20 mV drop} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=1u l=168u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=ref_top}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=NBIAS}
T {sets 50 uA at tt, 39 uA at ss_hot} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M2 l=1u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l7 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l8 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {master, five 1 um fingers like the 10 uA unit} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {96 fF, holds NBIAS against tail kicks} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l13 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=PD33}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {sleep clamp of NBIAS to VSS} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M4 l=1u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {50 uA into the PMOS master} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M5 l=1u w=10u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 sig_type=std_logic lab=VDD33}
T {master, five 2 um fingers like the unit} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 270 0 0 {name=l25 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 400 330 0 0 {name=l26 sig_type=std_logic lab=PBIAS}
T {96 fF on PBIAS} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l27 sig_type=std_logic lab=VDD33}
C {devices/lab_pin.sym} 780 300 0 0 {name=l28 sig_type=std_logic lab=PD33B}
C {devices/lab_pin.sym} 820 330 0 1 {name=l29 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l30 sig_type=std_logic lab=VDD33}
T {sleep clamp of PBIAS to VDD33} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l31 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {NBIAS route} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l33 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {PBIAS route} 1540 350 0 0 0.2 0.2 {}
