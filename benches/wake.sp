wake bench: sleep current, then release and the first valid quench
.include ../spice/cw_frontend.spice
.include spad.sp
.include supplies.sp

xsupply vrec vdd33 vdd12 vss bench_supplies
xdut cat vrec vdd33 vdd12 vss pd test pulse cw_frontend
xspad cat trig spad_bench
cpulse pulse 0 20f

* wake at 60 ns, sleep again at 200 ns, wake at 450 ns
vpd pd_src 0 pwl(0 0 20n {vdd12} 60n {vdd12} 60.1n 0 200n 0 200.1n {vdd12} 450n {vdd12} 450.1n 0)
rpd pd_src pd 100
vtest test_src 0 0
rtest test_src test 100

* a trigger every 10 ns after the second release
vtrig trig 0 pulse(0 1 455n 20p 20p 50p 10n)

.control
set num_threads=1
save nointernals
tran 20p 700n 0 0.2n
write wake.raw
.endc
.end
