powerup bench: both rail orders with the largest device voltages
.include ../spice/cw_frontend.spice
.include spad.sp

* rails: VDD33 then VREC up, VREC then VDD33 down, then VREC up before VDD33
vsource_rec rec_src 0 pwl(0 0 150n 0 250n {vrec} 400n {vrec} 500n 0 700n 0 800n {vrec} 1100n {vrec})
rsource_rec rec_src vrec 0.5
cdecouple_rec vrec 0 1n
vsource_33 vdd33_src 0 pwl(0 0 100n {vdd} 550n {vdd} 650n 0 850n 0 950n {vdd} 1100n {vdd})
rsource_33 vdd33_src vdd33 0.5
cdecouple_33 vdd33 0 1n
vsource_12 vdd12_src 0 pwl(0 0 50n {vdd12})
rsource_12 vdd12_src vdd12 0.5
cdecouple_12 vdd12 0 1n
rground vss 0 0.1

xdut cat vrec vdd33 vdd12 vss pd test pulse cw_frontend
xspad cat trig spad_bench
vtrig trig 0 0
cpulse pulse 0 20f
vpd pd 0 0
vtest test 0 0

.options interp
.control
set num_threads=1
save nointernals
tran 50p 1100n
write powerup.raw
.endc
.end
