v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
B 4 -100 -20 100 80 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 100 -40 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=VDD33 dir=inout}
L 4 100 0 140 0 {}
T {VDD33} 95 -6 2 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=VSS dir=inout}
L 4 100 20 140 20 {}
T {VSS} 95 14 2 1 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=PD33 dir=in}
L 4 -140 0 -100 0 {}
T {PD33} -95 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=PD33B dir=in}
L 4 -140 20 -100 20 {}
T {PD33B} -95 14 0 0 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=NBIAS dir=out}
L 4 100 40 140 40 {}
T {NBIAS} 95 34 2 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=PBIAS dir=out}
L 4 100 60 140 60 {}
T {PBIAS} 95 54 2 1 0.2 0.2 {}
