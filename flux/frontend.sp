* Flux bench body, shared by the decks of each photon rate
.include ../spice/cw_frontend.spice
.include ../benches/spad.sp
.include ../benches/supplies.sp

xsupply vrec vdd33 vdd12 vss bench_supplies
xdut cat vrec vdd33 vdd12 vss pd test pulse cw_frontend
xspad cat trig spad_bench
cpulse pulse 0 20f

* sleep while the rails come up, release at 60 ns
vpd pd_src 0 pwl(0 0 20n {vdd12} 60n {vdd12} 60.1n 0)
rpd pd_src pd 100
vtest test_src 0 0
rtest test_src test 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(trig) v(pulse) v(cat) v(xspad.latch) v(xdut.qg) v(xdut.rch) v(xdut.arm) v(xdut.detb) v(xdut.ref) v(vrec)
tran 10p 2280n 0 50p
wrdata flux.txt v(trig) v(pulse) v(cat) v(xspad.latch) v(xdut.qg) v(xdut.rch) v(xdut.arm) v(xdut.detb) v(xdut.ref) v(vrec)
.endc
