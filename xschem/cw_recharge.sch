v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

N -160 -160 120 -160 {lab=VREC}
N 120 -160 150 -160 {lab=VREC}
N 150 -160 280 -160 {lab=VREC}
N 280 -160 310 -160 {lab=VREC}
N 310 -160 780 -160 {lab=VREC}
N 780 -160 780 -30 {lab=VREC}
N 120 -160 120 -30 {lab=VREC}
N 120 0 150 0 {lab=VREC}
N 150 0 150 -160 {lab=VREC}
N 280 -160 280 -30 {lab=VREC}
N 280 0 310 0 {lab=VREC}
N 310 0 310 -160 {lab=VREC}
N -160 0 80 0 {lab=RG}
N -160 60 200 60 {lab=KG}
N 200 60 200 0 {lab=KG}
N 200 0 240 0 {lab=KG}
N 120 30 120 100 {lab=RM}
N 280 30 280 100 {lab=RM}
N 120 100 200 100 {lab=RM}
N 200 100 280 100 {lab=RM}
N 280 100 420 100 {lab=RM}
N 420 100 450 100 {lab=RM}
N 450 100 780 100 {lab=RM}
N 780 30 780 100 {lab=RM}
N 420 100 420 130 {lab=RM}
N 420 160 450 160 {lab=RM}
N 450 160 450 100 {lab=RM}
N 200 100 200 130 {lab=RM}
N -160 160 380 160 {lab=VMID}
N 420 190 420 240 {lab=CAT}
N 420 240 500 240 {lab=CAT}
N 780 0 820 0 {lab=VSS}
N 820 0 820 300 {lab=VSS}
N -160 300 820 300 {lab=VSS}
N 500 240 620 240 {lab=CAT}
C {devices/iopin.sym} -160 -160 0 1 {name=p2 lab=VREC}
C {devices/ipin.sym} -160 0 0 0 {name=p4 lab=RG}
C {devices/ipin.sym} -160 60 0 0 {name=p5 lab=KG}
C {devices/ipin.sym} -160 160 0 0 {name=p6 lab=VMID}
C {devices/iopin.sym} 620 240 0 0 {name=p1 lab=CAT}
C {devices/iopin.sym} -160 300 0 1 {name=p3 lab=VSS}
C {devices/ipin.sym} -160 360 0 0 {name=p7 lab=VL3}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MSWITCH l=0.45u w=90u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {switch: with RG at VMID, CAT reaches 90%
about 1.8 ns after RCH at ss_cold} -40 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MKEEP l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeper: 20 mV or less at 45 uA through
the shared cascode, replica scales to it} 330 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 160 0 0 {name=MCASCODE l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, shared with the keeper: it conducts at rest,
so its gate capacitance (0.23 pF) counts in the IP load;
RM stays 3.5 V or less above CAT at recharge start} 470 120 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 350 100 0 0 {name=l3 lab=RM}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 0 0 0 {name=MFLOOR l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 0 0 0 {name=l4 lab=VL3}
T {RM floor in sleep, with CAT held at 0 V: RM stays near VL3 less a
threshold, so the switch and keeper keep 3.6 V or less; off whenever
RM is higher. 1u by 1u, since it carries leakage only and adds about
1 fF to the IP load through RM} 340 -145 0 0 0.15 0.15 {}
