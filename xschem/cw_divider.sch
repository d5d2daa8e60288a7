v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -100 0 0 {name=p6 lab=VREC}
C {devices/iopin.sym} -500 0 0 0 {name=p7 lab=CAT}
C {devices/ipin.sym} -500 -200 0 0 {name=p8 lab=VMID}
C {devices/iopin.sym} -500 1100 0 0 {name=p9 lab=VSS}
N -500 -100 1120 -100 {lab=VREC}
N -500 0 500 0 {lab=CAT}
N -500 1100 1120 1100 {lab=VSS}
C {devices/lab_pin.sym} -500 -200 0 1 {name=l13 sig_type=std_logic lab=VMID}
T {sense ladder, 1/3 of CAT, every resistor as two matched units} -300 -60 0 0 0.3 0.3 {}
N 0 0 0 30 {}
C {sg13g2_pr/rhigh.sym} 0 60 0 0 {name=R1A w=7u l=179u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {35 kOhm, 1250 um2 for 4 mV sigma} 20 50 0 0 0.2 0.2 {}
N 0 90 0 120 {lab=R1M}
N 0 120 0 150 {lab=R1M}
C {devices/lab_wire.sym} 0 120 0 0 {name=l20 sig_type=std_logic lab=R1M}
C {sg13g2_pr/rhigh.sym} 0 180 0 0 {name=R1B w=7u l=179u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {} 20 170 0 0 0.2 0.2 {}
N 0 210 0 270 {lab=SENSE}
N -150 270 700 270 {lab=SENSE}
C {devices/opin.sym} 700 270 0 0 {name=p25 lab=SENSE}
N 200 270 200 300 {}
C {sg13g2_pr/rhigh.sym} 200 330 0 0 {name=R2A w=7u l=179u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {one of two legs} 220 320 0 0 0.2 0.2 {}
N 200 360 200 420 {lab=R2M}
C {devices/lab_wire.sym} 200 420 0 0 {name=l30 sig_type=std_logic lab=R2M}
C {sg13g2_pr/rhigh.sym} 200 450 0 0 {name=R2B w=7u l=179u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {} 220 440 0 0 0.2 0.2 {}
N 200 480 200 1100 {}
N 400 270 400 300 {}
C {sg13g2_pr/rhigh.sym} 400 330 0 0 {name=R3A w=7u l=179u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {} 420 320 0 0 0.2 0.2 {}
N 400 360 400 420 {lab=R3M}
C {devices/lab_wire.sym} 400 420 0 0 {name=l38 sig_type=std_logic lab=R3M}
C {sg13g2_pr/rhigh.sym} 400 450 0 0 {name=R3B w=7u l=179u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {} 420 440 0 0 0.2 0.2 {}
N 400 480 400 1100 {}
T {compensation, high-frequency ratio above DC at cap bcs} -300 620 0 0 0.3 0.3 {}
N -150 0 -150 105 {}
C {sg13g2_pr/cap_cmim.sym} -150 135 0 0 {name=C1 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
T {0.18 pF} -130 125 0 0 0.2 0.2 {}
N -150 165 -150 270 {}
N 100 0 100 30 {}
C {sg13g2_pr/cap_cmim.sym} 100 60 0 0 {name=C2 model=cap_cmim w=12.3u l=12.3u m=1 spiceprefix=X}
T {0.23 pF, twice the R1M body cap} 120 50 0 0 0.2 0.2 {}
N 100 90 100 120 {}
N 100 120 0 120 {}
N 300 0 300 300 {}
C {sg13g2_pr/cap_cmim.sym} 300 330 0 0 {name=C3 model=cap_cmim w=3.9u l=3.9u m=1 spiceprefix=X}
T {23 fF, junction at 1/6 of CAT} 320 320 0 0 0.2 0.2 {}
N 300 360 200 360 {}
N 500 0 500 300 {}
C {sg13g2_pr/cap_cmim.sym} 500 330 0 0 {name=C4 model=cap_cmim w=3.9u l=3.9u m=1 spiceprefix=X}
T {23 fF, junction at 1/6 of CAT} 520 320 0 0 0.2 0.2 {}
N 500 360 400 360 {}
T {keeper replica, same devices and current as the keeper} 760 -240 0 0 0.3 0.3 {}
N 900 -100 900 -70 {}
C {sg13g2_pr/rhigh.sym} 900 -40 0 0 {name=R14 w=0.5u l=300u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {1.7 MOhm pull-up} 920 -50 0 0 0.2 0.2 {}
N 900 -10 900 30 {lab=KGR}
C {devices/lab_wire.sym} 900 30 0 0 {name=l65 sig_type=std_logic lab=KGR}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 60 0 0 {name=M3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clamps KGR at VMID plus a threshold} 920 50 0 0 0.2 0.2 {}
N 900 60 900 30 {}
N 900 90 900 1100 {}
C {devices/lab_pin.sym} 860 60 0 0 {name=l70 sig_type=std_logic lab=VMID}
N 900 -10 1000 -10 {lab=KGR}
N 1000 -10 1000 -40 {lab=KGR}
N 1000 -40 1080 -40 {lab=KGR}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -40 0 0 {name=M1 l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica of the keeper, 32 um, same current} 1140 -50 0 0 0.2 0.2 {}
N 1120 -100 1120 -70 {}
N 1120 -40 1120 -70 {}
N 1120 -10 1120 30 {lab=replica_mid}
C {devices/lab_wire.sym} 1120 30 0 0 {name=l79 sig_type=std_logic lab=replica_mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 60 0 0 {name=M2 l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {replica of the recharge cascode, 100 um} 1140 50 0 0 0.2 0.2 {}
N 1120 60 1120 30 {}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l83 sig_type=std_logic lab=VMID}
N 1120 90 1120 120 {lab=ladder_top}
C {devices/lab_wire.sym} 1120 120 0 0 {name=l85 sig_type=std_logic lab=ladder_top}
T {REF ladder, 10000 um2 class units, static} 1200 100 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1120 150 0 0 {name=R4 w=20u l=31.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {head unit, sets REF 100 mV below CAT/3 at 5 V} 1140 140 0 0 0.2 0.2 {}
N 1120 180 1120 210 {}
C {devices/lab_wire.sym} 1120 210 0 0 {name=l90 sig_type=std_logic lab=tap9}
C {sg13g2_pr/rhigh.sym} 1120 240 0 0 {name=R5 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {11.4 kOhm, 3340 um2} 1140 230 0 0 0.2 0.2 {}
N 1120 270 1120 300 {}
C {devices/lab_wire.sym} 1120 300 0 0 {name=l94 sig_type=std_logic lab=tap8}
C {sg13g2_pr/rhigh.sym} 1120 330 0 0 {name=R6 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {} 1140 320 0 0 0.2 0.2 {}
N 1120 360 1120 390 {}
C {devices/lab_wire.sym} 1120 390 0 0 {name=l98 sig_type=std_logic lab=tap7}
C {sg13g2_pr/rhigh.sym} 1120 420 0 0 {name=R7 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {} 1140 410 0 0 0.2 0.2 {}
N 1120 450 1120 480 {}
C {devices/lab_wire.sym} 1120 480 0 0 {name=l102 sig_type=std_logic lab=tap6}
C {sg13g2_pr/rhigh.sym} 1120 510 0 0 {name=R8 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {} 1140 500 0 0 0.2 0.2 {}
N 1120 540 1120 555 {lab=VCB}
N 1120 555 1120 570 {lab=VCB}
N 1120 555 1400 555 {lab=VCB}
C {devices/opin.sym} 1400 555 0 0 {name=p108 lab=VCB}
C {sg13g2_pr/rhigh.sym} 1120 600 0 0 {name=R9 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {} 1140 590 0 0 0.2 0.2 {}
N 1120 630 1120 660 {}
C {devices/lab_wire.sym} 1120 660 0 0 {name=l112 sig_type=std_logic lab=tap4}
C {sg13g2_pr/rhigh.sym} 1120 690 0 0 {name=R10 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {} 1140 680 0 0 0.2 0.2 {}
N 1120 720 1120 735 {lab=REF}
N 1120 735 1120 750 {lab=REF}
N 1120 735 1400 735 {lab=REF}
C {devices/opin.sym} 1400 735 0 0 {name=p118 lab=REF}
C {sg13g2_pr/rhigh.sym} 1120 780 0 0 {name=R11 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {} 1140 770 0 0 0.2 0.2 {}
N 1120 810 1120 840 {}
C {devices/lab_wire.sym} 1120 840 0 0 {name=l122 sig_type=std_logic lab=tap2}
C {sg13g2_pr/rhigh.sym} 1120 870 0 0 {name=R12 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {} 1140 860 0 0 0.2 0.2 {}
N 1120 900 1120 930 {}
C {devices/lab_wire.sym} 1120 930 0 0 {name=l126 sig_type=std_logic lab=tap1}
C {sg13g2_pr/rhigh.sym} 1120 960 0 0 {name=R13 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {} 1140 950 0 0 0.2 0.2 {}
N 1120 990 1120 1100 {}
