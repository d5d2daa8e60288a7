settle bench: SENSE after a recharge of the cathode
.include supplies.sp

xsupply vrec vdd33 vdd12 vss bench_supplies
xbias vdd33 vss pd33 pd33b nbias pbias cw_bias
xdivider cat vrec vss vmid sense ref vcb cw_divider
xcomparator sense ref vcb detb vdd33 vss nbias pbias pd33 pd33b cw_comparator
cdetb detb 0 60f
vpd33 pd33 0 0
vpd33b pd33b 0 {vdd}

* keeper stack holding the cathode, gates from the bench
vvmid vmid_src 0 {0.38*vrec}
rvmid vmid_src vmid 1k
vkg kg_src 0 {0.38*vrec+0.9}
rkg kg_src kg 1k
xkeeper_top knode kg vrec vrec sg13_hv_pmos w=2u l=0.45u ng=1
xkeeper_cascode cat vmid knode knode sg13_hv_pmos w=2u l=0.45u ng=1
cspad cat 0 1p

* recharge: CAT held at 0 V, then pulled to VREC in 1.2 ns and released
vrecharge drive 0 pwl(0 0 50n 0 51.2n {vrec} 53n {vrec})
srecharge drive cat hold 0 switch_model
vhold hold 0 pwl(0 1 53n 1 53.1n 0)
.model switch_model sw(vt=0.5 ron=50 roff=1e12)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 200n
wrdata settle.txt v(cat) v(sense) v(hold)
.endc
.end
