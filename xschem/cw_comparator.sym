v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -100 -20 100 140 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 100 -40 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=SENSE dir=in}
L 4 -140 0 -100 0 {}
T {SENSE} -95 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=REF dir=in}
L 4 -140 20 -100 20 {}
T {REF} -95 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VCB dir=in}
L 4 -140 40 -100 40 {}
T {VCB} -95 34 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=DETB dir=out}
L 4 100 0 140 0 {}
T {DETB} 95 -6 2 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VDD33 dir=inout}
L 4 100 20 140 20 {}
T {VDD33} 95 14 2 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=VSS dir=inout}
L 4 100 40 140 40 {}
T {VSS} 95 34 2 1 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=NBIAS dir=in}
L 4 -140 60 -100 60 {}
T {NBIAS} -95 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=PBIAS dir=in}
L 4 -140 80 -100 80 {}
T {PBIAS} -95 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=PD33 dir=in}
L 4 -140 100 -100 100 {}
T {PD33} -95 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=PD33B dir=in}
L 4 -140 120 -100 120 {}
T {PD33B} -95 114 0 0 0.2 0.2 {}
