v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=CAT}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=VREC}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=VMID}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=SENSE}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=REF}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=VCB}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1A w=7u l=179u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=lR1Aa sig_type=std_logic lab=CAT}
C {devices/lab_pin.sym} 0 30 0 0 {name=lR1Ab sig_type=std_logic lab=R1M}
T {sense top, half of 70 kOhm, 1250 um2} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R2A w=7u l=179u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=lR2Aa sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 400 30 0 0 {name=lR2Ab sig_type=std_logic lab=R2M}
T {sense bottom, one of two in parallel} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=R3A w=7u l=179u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=lR3Aa sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 800 30 0 0 {name=lR3Ab sig_type=std_logic lab=R3M}
T {sense bottom, the other of two} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=lC1a sig_type=std_logic lab=CAT}
C {devices/lab_pin.sym} 1200 30 0 0 {name=lC1b sig_type=std_logic lab=SENSE}
T {0.18 pF, ratio above 1/3 at cap bcs} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=R1B w=7u l=179u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=lR1Ba sig_type=std_logic lab=R1M}
C {devices/lab_pin.sym} 0 1230 0 0 {name=lR1Bb sig_type=std_logic lab=SENSE}
T {sense top, second half} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1200 0 0 {name=R2B w=7u l=179u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=lR2Ba sig_type=std_logic lab=R2M}
C {devices/lab_pin.sym} 400 1230 0 0 {name=lR2Bb sig_type=std_logic lab=VSS}
T {second half} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1200 0 0 {name=R3B w=7u l=179u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=lR3Ba sig_type=std_logic lab=R3M}
C {devices/lab_pin.sym} 800 1230 0 0 {name=lR3Bb sig_type=std_logic lab=VSS}
T {second half} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C2 model=cap_cmim w=12.3u l=12.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 0 {name=lC2a sig_type=std_logic lab=CAT}
C {devices/lab_pin.sym} 0 1530 0 0 {name=lC2b sig_type=std_logic lab=R1M}
T {0.23 pF, R1M at its DC share, twice its body cap} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=C3 model=cap_cmim w=3.9u l=3.9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 0 {name=lC3a sig_type=std_logic lab=CAT}
C {devices/lab_pin.sym} 400 1530 0 0 {name=lC3b sig_type=std_logic lab=R2M}
T {23 fF, R2M at one sixth of CAT} 340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=C4 model=cap_cmim w=3.9u l=3.9u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=lC4a sig_type=std_logic lab=CAT}
C {devices/lab_pin.sym} 800 1530 0 0 {name=lC4b sig_type=std_logic lab=R3M}
T {23 fF, R3M at one sixth of CAT} 740 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l9 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l10 sig_type=std_logic lab=KGR}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l11 sig_type=std_logic lab=replica_mid}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l12 sig_type=std_logic lab=VREC}
T {keeper replica, same ladder current, gate at the keeper's on-level} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l13 sig_type=std_logic lab=replica_mid}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l14 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l15 sig_type=std_logic lab=ladder_top}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l16 sig_type=std_logic lab=replica_mid}
T {keeper replica cascode, bulk on source} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R4 w=20u l=34.4u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=ladder_top}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=tap9}
T {trim, sets REF 2.4% under CAT/3} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=R5 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l19 sig_type=std_logic lab=tap9}
C {devices/lab_pin.sym} 400 330 0 0 {name=l20 sig_type=std_logic lab=tap8}
T {REF unit, 11.4 kOhm, 3340 um2} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 300 0 0 {name=R6 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l21 sig_type=std_logic lab=tap8}
C {devices/lab_pin.sym} 800 330 0 0 {name=l22 sig_type=std_logic lab=tap7}
T {REF unit, 11.4 kOhm, 3340 um2} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 300 0 0 {name=R7 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l23 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l24 sig_type=std_logic lab=tap6}
T {REF unit, 11.4 kOhm, 3340 um2} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 300 0 0 {name=R8 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l25 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l26 sig_type=std_logic lab=VCB}
T {REF unit, 11.4 kOhm, 3340 um2} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 300 0 0 {name=R9 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l27 sig_type=std_logic lab=VCB}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l28 sig_type=std_logic lab=tap4}
T {REF unit, 11.4 kOhm, 3340 um2} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R10 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l29 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 0 630 0 0 {name=l30 sig_type=std_logic lab=REF}
T {REF unit, 11.4 kOhm, 3340 um2} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=R11 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l31 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 400 630 0 0 {name=l32 sig_type=std_logic lab=tap2}
T {REF unit, 11.4 kOhm, 3340 um2} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 600 0 0 {name=R12 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l33 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 800 630 0 0 {name=l34 sig_type=std_logic lab=tap1}
T {REF unit, 11.4 kOhm, 3340 um2} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 600 0 0 {name=R13 w=20u l=167.2u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l35 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {REF unit, 11.4 kOhm, 3340 um2} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 900 0 0 {name=R14 w=0.5u l=300u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=l43 sig_type=std_logic lab=VREC}
C {devices/lab_pin.sym} 400 930 0 0 {name=l44 sig_type=std_logic lab=KGR}
T {copy of the KG pull-up, 2.4 uA} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=M3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l45 sig_type=std_logic lab=KGR}
C {devices/lab_pin.sym} 780 900 0 0 {name=l46 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 820 930 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 900 0 1 {name=l48 sig_type=std_logic lab=KGR}
T {copy of the KG clamp, holds KGR at the keeper's on-level} 740 950 0 0 0.2 0.2 {}
