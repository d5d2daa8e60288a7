quench bench: four avalanches at 40 Mcounts/s and one during a recharge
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

* avalanches at 1250, 1275, 1300 and 1325 ns
* The first one comes after more than 1 us at rest, so the REF ladder has
* settled and CAT rests on the keeper alone.
vregular regular 0 pwl(0 0 1250n 0 1250.02n 1 1250.07n 1 1250.09n 0
+ 1275n 0 1275.02n 1 1275.07n 1 1275.09n 0
+ 1300n 0 1300.02n 1 1300.07n 1 1300.09n 0
+ 1325n 0 1325.02n 1 1325.07n 1 1325.09n 0)

* one more photon, once, as CAT passes half of VREC in the last recharge
* The bench fires it from the circuit's own state so that it lands in the
* recharge at every corner; the latch makes it a single trigger.
blate_window late_window 0 v = (time > 1326n && v(xdut.rch) > {vdd/2} && v(cat) > {0.5*vrec}) ? 1 : 0
blate_fired late_fired 0 v = (v(late_held) > 0.5 || v(late_delayed) > 0.5) ? 1 : 0
rlate_held late_window late_held 1k
clate_held late_held 0 100f
rlate_delayed late_fired late_delayed 1k
clate_delayed late_delayed 0 10f
blate late 0 v = (v(late_window) > 0.5 && v(late_delayed) < 0.5) ? 1 : 0
btrig trig 0 v = min(v(regular) + v(late), 1)

.control
set num_threads=1
save nointernals
tran 10p 1370n 0 0.2n
write quench.raw
.endc
.end
