v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=CAT}
C {devices/ipin.sym} -400 -370 0 0 {name=p2 lab=QG}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=VDD33}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MSWITCH l=0.45u w=44u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch: 15 mA at 1 V across the stack, ss_cold} 70 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=QM}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=QG}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MCASCODE l=0.45u w=220u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode 5x the switch: QM stays above VREC-3.6 V as QG rises with CAT at VREC} 490 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=CAT}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=VDD33}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=QM}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
T {wire load} 910 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l9 lab=QM}
C {devices/lab_pin.sym} 840 30 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 0 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {wire load} 1330 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l11 lab=CAT}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l12 lab=VSS}
