v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -100 280 -100 {lab=VDD33}
N -100 60 280 60 {lab=QG}
N 320 -130 320 -180 {lab=CAT}
N 320 -180 460 -180 {lab=CAT}
N 460 -180 560 -180 {lab=CAT}
N 320 -70 320 -50 {lab=QM}
N 320 -50 320 30 {lab=QM}
N 320 -50 420 -50 {lab=QM}
N 320 90 320 160 {lab=VSS}
N -100 160 320 160 {lab=VSS}
C {devices/iopin.sym} -100 -100 0 1 {name=p3 lab=VDD33}
C {devices/ipin.sym} -100 60 0 0 {name=p2 lab=QG}
C {devices/iopin.sym} -100 160 0 1 {name=p4 lab=VSS}
C {devices/iopin.sym} 560 -180 0 0 {name=p1 lab=CAT}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MCASCODE l=0.45u w=220u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l1 lab=VSS}
T {cascode on VDD33: QM stays at VDD33 less a
threshold while CAT sits at VREC, 5x the switch
so QM stays low while the stack sinks 15 mA} 360 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 60 0 0 {name=MSWITCH l=0.45u w=44u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 60 0 1 {name=l2 lab=VSS}
T {switch: 15 mA at 1 V across the stack,
CAT fall 1.25 ns at ss_cold} 360 70 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 370 -50 0 0 {name=l3 lab=QM}
