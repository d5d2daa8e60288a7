quench bench: four avalanches at 40 Mcounts/s and one during a recharge
.include ../spice/cw_frontend.spice
.include spad.sp
.include supplies.sp

xsupply vrec vdd33 vdd12 vss bench_supplies
xdut cat vrec vdd33 vdd12 vss pd test pulse cw_frontend
xspad cat trig spad_bench
cpulse pulse 0 20f

* release sleep at 10 ns
vpd pd_src 0 pwl(0 {vdd12} 10n {vdd12} 10.1n 0)
rpd pd_src pd 100
vtest test_src 0 0
rtest test_src test 100

* avalanches at 200, 225, 250 and 275 ns, one more 7.3 ns after the last
vtrig trig 0 pwl(0 0 200n 0 200.02n 1 200.07n 1 200.09n 0
+ 225n 0 225.02n 1 225.07n 1 225.09n 0
+ 250n 0 250.02n 1 250.07n 1 250.09n 0
+ 275n 0 275.02n 1 275.07n 1 275.09n 0
+ 282.3n 0 282.32n 1 282.37n 1 282.39n 0)

.options interp
.control
set num_threads=1
tran 10p 320n
write quench.raw
.endc
.end
