divider block bench: SENSE after a cathode step
vdd33 vdd33 0 {vdd}
vrec_source vrec 0 {vrec}

* keeper replica gate levels as cw_recharge_gate sets them
vvmid vmid_src 0 {0.38*vrec}
rvmid vmid_src vmid 1k
cvmid vmid 0 20p

* divider loaded by the comparator it feeds
xdivider cat vrec 0 vmid sense ref vcb cw_divider
xcomparator sense ref vcb detb vdd33 0 nbias pbias pd33 pd33b cw_comparator
xbias vdd33 0 pd33 pd33b nbias pbias cw_bias
cdetb detb 0 60f
vpd33 pd33 0 0
vpd33b pd33b 0 {vdd}

* CAT held at 0 V until REF has settled, then a 1 ns rise to VREC through
* the recharge stack's on-resistance
vcat cat_src 0 pwl(0 0 600n 0 601n {vrec})
rcat cat_src cat 150

.control
set num_threads=1
tran 10p 700n 0 50p

* SENSE against its final ratio to CAT, referred to the cathode
let ratio = v(sense) / v(cat)
meas tran ratio_final avg ratio from=690n to=700n
let error_mv = (ratio / ratio_final - 1) * v(cat) * 1000
meas tran below min error_mv from=601.5n to=700n
meas tran above max error_mv from=601.5n to=700n
let undershoot_mv = -below
let overshoot_mv = above
print undershoot_mv
print overshoot_mv
.endc
.end
