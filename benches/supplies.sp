* Bench supplies
* Each rail ramps up from 0 V in 20 ns and comes through 0.5 Ohm onto 1 nF of
* decoupling. Starting from 0 V gives a trivial operating point, which the
* npn13G2 models need in the cold with the comparator asleep.
.subckt bench_supplies VREC VDD33 VDD12 VSS
vsource_rec rec_src 0 pwl(0 0 20n {vrec})
rsource_rec rec_src VREC 0.5
cdecouple_rec VREC 0 1n
vsource_33 vdd33_src 0 pwl(0 0 20n {vdd})
rsource_33 vdd33_src VDD33 0.5
cdecouple_33 VDD33 0 1n
vsource_12 vdd12_src 0 pwl(0 0 20n {vdd12})
rsource_12 vdd12_src VDD12 0.5
cdecouple_12 VDD12 0 1n
rground VSS 0 0.1
.ends bench_supplies
