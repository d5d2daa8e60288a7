* whole front end: one avalanche after REF has settled

xsupply vrec vdd33 vdd12 vss bench_supplies
xdut cat vrec vdd33 vdd12 vss pd test pulse cw_frontend
xspad cat trig spad_bench
cpulse pulse 0 20f

* sleep while the rails come up, release at 60 ns
vpd pd_src 0 pwl(0 0 20n {vdd12} 60n {vdd12} 60.1n 0)
rpd pd_src pd 100
vtest test_src 0 0
rtest test_src test 100

* one photon at 600 ns, once REF is within 1 mV at every corner
vtrig trig 0 pwl(0 0 600n 0 600.02n 1 600.07n 1 600.09n 0)

.control
set num_threads=1
save nointernals
tran 10p 625n 0 0.2n
write cycle.raw
.endc
.end
