v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 340 {}
L 4 80 340 -80 340 {}
L 4 -80 340 -80 -20 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD33 dir=inout}
T {VDD33} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD12 dir=inout}
T {VDD12} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
T {VSS} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=PD dir=in}
T {PD} -75 54 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TEST dir=in}
T {TEST} -75 74 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=DETB dir=in}
T {DETB} -75 94 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=HEND dir=in}
T {HEND} -75 114 0 0 0.2 0.2 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=TOUT dir=in}
T {TOUT} -75 134 0 0 0.2 0.2 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=QG dir=out}
T {QG} -75 154 0 0 0.2 0.2 {}
L 7 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=ARM dir=out}
T {ARM} -75 174 0 0 0.2 0.2 {}
L 7 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=KEN dir=out}
T {KEN} -75 194 0 0 0.2 0.2 {}
L 7 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=RCH dir=out}
T {RCH} -75 214 0 0 0.2 0.2 {}
L 7 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=PD33 dir=out}
T {PD33} -75 234 0 0 0.2 0.2 {}
L 7 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=PD33B dir=out}
T {PD33B} -75 254 0 0 0.2 0.2 {}
L 7 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=TEST33 dir=out}
T {TEST33} -75 274 0 0 0.2 0.2 {}
L 7 -100 300 -80 300 {}
B 5 -102.5 297.5 -97.5 302.5 {name=PULSE dir=out}
T {PULSE} -75 294 0 0 0.2 0.2 {}
T {@symname} -60 345 0 0 0.2 0.2 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
