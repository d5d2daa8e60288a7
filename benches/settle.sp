settle bench: SENSE after a recharge of the cathode
.include supplies.sp

xsupply vrec vdd33 vdd12 vss bench_supplies

* sense path
xbias vdd33 vss pd33 pd33b nbias pbias cw_bias
xdivider cat vrec vss vmid sense ref vcb cw_divider
xcomparator sense ref vcb detb vdd33 vss nbias pbias pd33 pd33b cw_comparator
cdetb detb 0 60f
vpd33 pd33 0 0
vpd33b pd33b 0 {vdd}

* stacks and their gates, driven as the control drives them
xquench cat qg vdd33 vss cw_quench
xrecharge cat vrec vss rg kg vmid vl3 cw_recharge
xrechargegate vrec vdd33 vss rch ken rg kg vmid vl3 cw_recharge_gate
cspad cat 0 1p

* CAT held at 0 V until REF has settled, then one 3 ns recharge
* The quench releases at 600 ns, RCH runs from 600.5 to 603.5 ns and the
* keeper takes over at its end.
vqg qg_src 0 pwl(0 0 20n {vdd} 600n {vdd} 600.1n 0)
rqg qg_src qg 100
vrch rch_src 0 pwl(0 0 600.5n 0 600.6n {vdd} 603.5n {vdd} 603.6n 0)
rrch rch_src rch 100
vken ken_src 0 pwl(0 0 603.6n 0 603.7n {vdd})
rken ken_src ken 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 760n 0 0.2n
wrdata settle.txt v(cat) v(sense) v(ref) v(rch) v(qg)
.endc
.end
