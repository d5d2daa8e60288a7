v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=CAT}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=VREC}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=RG}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=KG}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=VMID}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MSWITCH l=0.45u w=100u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {switch: 7 mA mean into 1.7 pF at ss_cold with RG at VMID} 70 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=RM}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=RG}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VREC}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VREC}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=MCASCODE l=0.45u w=540u ng=36 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode 5.4x the switch, own well: RM stays below 3.6 V while CAT starts at 0 V} 490 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 30 0 1 {name=l5 lab=CAT}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=VMID}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l7 lab=RM}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=RM}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MKEEP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeper: the divider's replica copies this exact device} 910 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 860 30 0 1 {name=l9 lab=KM}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=KG}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l11 lab=VREC}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VREC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MKEEPCAS l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeper cascode, same size as the replica's} 1330 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l13 lab=CAT}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=VMID}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l15 lab=KM}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=KM}
C {sg13g2_pr/cap_cpara.sym} 1680 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {wire load} 1750 -40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l17 lab=RM}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 220 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {wire load} 70 180 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 190 0 1 {name=l19 lab=CAT}
C {devices/lab_pin.sym} 0 250 0 1 {name=l20 lab=VSS}
