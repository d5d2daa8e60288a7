divider block bench: SENSE after a cathode step
vrec_source vrec 0 {vrec}

* keeper replica gate levels as cw_recharge_gate sets them
vvmid vmid_src 0 {0.34*vrec}
rvmid vmid_src vmid 1k
cvmid vmid 0 20p

* divider loaded as the comparator loads it, cascode gates on VCB
* The extracted comparator takes about 107 fF (ff_hot) to 134 fF (ss_cold)
* into its SENSE pin over a recharge, 46 fF of it its own wiring, where 16
* npn bases alone give 80 fF. SENSE gets 110 fF; REF keeps the bases'
* 80 fF, since its load was not measured.
xdivider cat vrec 0 vmid sense ref vcb cw_divider
csense sense 0 110f
cref ref 0 80f
cvcb vcb 0 200f

* CAT held at 0 V until REF has settled, then a 1 ns rise to VREC through
* the recharge stack's on-resistance
vcat cat_src 0 pwl(0 0 600n 0 601n {vrec})
rcat cat_src cat 150

.control
set num_threads=1
tran 10p 700n 0 0.2n

* SENSE against its final ratio to CAT, referred to the cathode
meas tran sense_final avg v(sense) from=690n to=700n
meas tran cat_final avg v(cat) from=690n to=700n
let ratio_final = sense_final / cat_final
let error_mv = (v(sense) - ratio_final * v(cat)) / ratio_final * 1000
meas tran below min error_mv from=601.5n to=700n
meas tran above max error_mv from=601.5n to=700n
let undershoot_mv = -below
let overshoot_mv = above
print undershoot_mv
print overshoot_mv
.endc
.end
