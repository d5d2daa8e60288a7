* control: DETB to QG, hold-off end to RCH, DETB return to the re-armed state

* supplies
vrec vrec 0 {vrec}
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}

* sequencing cells on the real bias
xbias vdd33 0 pd33 pd33b nbias pbias cw_bias
xcontrol vdd33 vdd12 0 pd test detb hend tout qg arm ken rch pd33 pd33b test33 pulse cw_control
xholdoff vdd33 0 nbias pd33 qg rch hend tout cw_holdoff

* QG, RCH and KEN loaded by the cells that they drive; the cathode sits on a
* stiff source at VREC, so QG sees the quench gate without its Miller step
xquench cat qg vdd33 0 cw_quench
xinject cat qg test33 vdd33 0 cw_inject
xrechargegate vrec vdd33 0 rch ken rg kg vmid vl3 cw_recharge_gate
xrecharge cat vrec 0 rg kg vmid vl3 cw_recharge
vcat cat_src 0 {vrec}
rcat cat_src cat 10
cpulse pulse 0 20f

* sleep until 100 ns, then the wake-up cycle arms the front end
vpd pd_src 0 pwl(0 {vdd12} 100n {vdd12} 100.1n 0)
rpd pd_src pd 100
vtest test_src 0 0
rtest test_src test 100

* DETB falls at 300 ns and rises about 0.7 ns after RCH rises, as the
* comparator would once the recharge passes the threshold
bseen seen_raw 0 v = (time > 300.5n && (v(rch) > {vdd/2} || v(seen) > 0.5)) ? 1 : 0
rseen seen_raw seen 1k
cseen seen 0 1p
bdetb detb_src 0 v = (time > 300n && v(seen) < 0.5) ? 0 : {vdd}
rdetb detb_src detb 1k
cdetb detb 0 60f

.control
set num_threads=1
tran 10p 320n 0 0.2n
let half = v(vdd33)[length(v(vdd33)) - 1] / 2
meas tran armed_v find v(arm) at=299n
if armed_v lt half
  echo "model control: not armed before DETB falls"
  quit 1
end
meas tran detb_fall_s when v(detb)=half fall=1 from=299n
meas tran qg_s when v(qg)=half rise=1 from=299n
meas tran hend_s when v(hend)=half rise=1 from=299n
meas tran rch_s when v(rch)=half rise=1 from=299n
meas tran detb_rise_s when v(detb)=half rise=1 from=299n
meas tran rch_end_s when v(rch)=half fall=1 from=299n
meas tran arm_s when v(arm)=half rise=1 from=299n
let qg_ns = (qg_s - detb_fall_s) * 1e9
let holdoff_ns = (hend_s - qg_s) * 1e9
let release_ns = (rch_s - hend_s) * 1e9
let rearm_s = rch_end_s
if arm_s gt rearm_s
  let rearm_s = arm_s
end
let return_ns = (rearm_s - detb_rise_s) * 1e9
print qg_ns holdoff_ns release_ns return_ns
.endc
.end
