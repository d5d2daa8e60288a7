recharge_hit bench: avalanches that strike early in a recharge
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

* regular avalanches at 200 and 240 ns
vregular regular 0 pwl(0 0 200n 0 200.02n 1 200.07n 1 200.09n 0
+ 240n 0 240.02n 1 240.07n 1 240.09n 0)

* Each recharge gets one more photon, fired from the circuit's own state as
* CAT rises through the level of its window, so that it lands early in the
* recharge at every corner. A latch makes each window a single trigger.
.param early_level=0.15 late_level=0.45
bwindow_early window_early 0 v = (time > 201n && time < 230n && v(xdut.rch) > {vdd/2} && v(cat) > {early_level}) ? 1 : 0
bwindow_late window_late 0 v = (time > 241n && v(xdut.rch) > {vdd/2} && v(cat) > {late_level}) ? 1 : 0
bfired_early fired_early 0 v = (v(held_early) > 0.5 || v(delayed_early) > 0.5) ? 1 : 0
rheld_early window_early held_early 1k
cheld_early held_early 0 100f
rdelayed_early fired_early delayed_early 1k
cdelayed_early delayed_early 0 10f
bhit_early hit_early 0 v = (v(window_early) > 0.5 && v(delayed_early) < 0.5) ? 1 : 0
bfired_late fired_late 0 v = (v(held_late) > 0.5 || v(delayed_late) > 0.5) ? 1 : 0
rheld_late window_late held_late 1k
cheld_late held_late 0 100f
rdelayed_late fired_late delayed_late 1k
cdelayed_late delayed_late 0 10f
bhit_late hit_late 0 v = (v(window_late) > 0.5 && v(delayed_late) < 0.5) ? 1 : 0
btrig trig 0 v = min(v(regular) + v(hit_early) + v(hit_late), 1)

.control
set num_threads=1
save nointernals
tran 10p 290n 0 0.2n
write recharge_hit.raw
.endc
.end
