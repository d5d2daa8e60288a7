* Bench supplies and logic drivers
* Each rail comes through 0.5 Ohm onto 1 nF of decoupling; logic inputs come
* from 1.2 V drivers with 100 ps edges through 100 Ohm.
.subckt bench_supplies VREC VDD33 VDD12 VSS
vsource_rec rec_src 0 {vrec}
rsource_rec rec_src VREC 0.5
cdecouple_rec VREC 0 1n
vsource_33 vdd33_src 0 {vdd}
rsource_33 vdd33_src VDD33 0.5
cdecouple_33 VDD33 0 1n
vsource_12 vdd12_src 0 {vdd12}
rsource_12 vdd12_src VDD12 0.5
cdecouple_12 VDD12 0 1n
rground VSS 0 0.1
.ends bench_supplies
