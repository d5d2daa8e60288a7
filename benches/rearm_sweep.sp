rearm_sweep bench: a second avalanche at hit_delay after the first
.include ../spice/cw_frontend.spice
.include spad.sp
.include supplies.sp

xsupply vrec vdd33 vdd12 vss bench_supplies
xdut cat vrec vdd33 vdd12 vss pd test pulse cw_frontend
xspad cat trig spad_bench
cpulse pulse 0 20f

* sleep while the rails come up, release at 60 ns
vpd pd_src 0 pwl(0 0 20n {vdd12} 60n {vdd12} 60.1n 0)
rpd pd_src pd 100
vtest test_src 0 0
rtest test_src test 100

* first avalanche at 200 ns, the second hit_delay later
.param hit_delay=7n
vtrig trig 0 pwl(0 0 200n 0 200.02n 1 200.07n 1 200.09n 0
+ {200n+hit_delay} 0 {200.02n+hit_delay} 1 {200.07n+hit_delay} 1 {200.09n+hit_delay} 0)

.options interp
.control
set num_threads=1
save nointernals
tran 10p 230n
write rearm_sweep.raw
.endc
.end
