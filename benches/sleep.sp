sleep bench: settled sleep, release and the first recharge
.include ../spice/cw_frontend.spice
.include spad.sp
.include supplies.sp

xsupply vrec vdd33 vdd12 vss bench_supplies
xdut cat vrec vdd33 vdd12 vss pd test pulse cw_frontend
xspad cat trig spad_bench
cpulse pulse 0 20f
vtrig trig 0 0

* asleep from power-up, released at 10 us
* RM needs about 5 us to settle at ss_cold, far less at the other corners.
vpd pd_src 0 pwl(0 0 20n {vdd12} 10u {vdd12} 10.0001u 0)
rpd pd_src pd 100
vtest test_src 0 0
rtest test_src test 100

* step grid, on a node of its own
* Steps of up to 5 ns carry the long sleep. From 10 ns before the release
* the corners of this source hold the step to 0.2 ns, as the tmax of the
* other benches does. With 5 ns steps through the wake-up the run aborted
* at tt on a comparator npn.
vgrid grid 0 pulse(0 1 9.99u 0.45n 0.45n 0.1n 1n)
rgrid grid 0 1k

* keep the last 200 ns of sleep and the wake-up
.control
set num_threads=1
save nointernals
tran 20p 10.15u 9.8u 5n
write sleep.raw
.endc
.end
