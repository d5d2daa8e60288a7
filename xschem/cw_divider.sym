v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -100 -20 100 120 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 100 -40 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=CAT dir=inout}
L 4 100 0 140 0 {}
T {CAT} 95 -6 2 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VREC dir=inout}
L 4 100 20 140 20 {}
T {VREC} 95 14 2 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=VSS dir=inout}
L 4 100 40 140 40 {}
T {VSS} 95 34 2 1 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VMID dir=in}
L 4 -140 0 -100 0 {}
T {VMID} -95 -6 0 0 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=SENSE dir=out}
L 4 100 60 140 60 {}
T {SENSE} 95 54 2 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=REF dir=out}
L 4 100 80 140 80 {}
T {REF} 95 74 2 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=VCB dir=out}
L 4 100 100 140 100 {}
T {VCB} 95 94 2 1 0.2 0.2 {}
