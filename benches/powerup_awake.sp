powerup_awake bench: power-up with PD low from the start
.include ../spice/cw_frontend.spice
.include spad.sp
.include supplies.sp

xsupply vrec vdd33 vdd12 vss bench_supplies
xdut cat vrec vdd33 vdd12 vss pd test pulse cw_frontend
xspad cat trig spad_bench
cpulse pulse 0 20f

* PD and TEST held low through a driver from the first instant
vpd pd_src 0 0
rpd pd_src pd 100
vtest test_src 0 0
rtest test_src test 100
vtrig trig 0 0

.control
set num_threads=1
save nointernals
tran 50p 600n 0 0.5n
write powerup_awake.raw
.endc
.end
