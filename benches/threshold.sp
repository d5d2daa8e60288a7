cascode-warden threshold bench

* supplies
vdd33 vdd33 0 {vdd}
vrec vrec 0 {vrec}

* mid-rail through a real source impedance
vmid_source vmid_source 0 {0.38*vrec}
rmid vmid_source vmid 1k
cmid vmid 0 1p

* Keeper gate at its on-level, made as in cw_recharge_gate: a 2.4 uA rhigh
* pull-up held by a PMOS clamp on VMID. A bench switch pulls it to VREC
* (keeper off) in sleep and through the wake timer.
xkg_pullup vrec kg 0 rhigh w=0.5u l=300u m=1 b=0
xkg_clamp 0 vmid kg kg sg13_hv_pmos w=8u l=0.45u ng=1 m=1
vkg_off kg_off 0 pwl(0 0 2200n 0 2200.2n 1 2310n 1 2310.2n 0)
skg_off vrec kg kg_off 0 keeper_switch
.model keeper_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12

* sleep request and its complement, 0.2 ns edges
vpd33_source pd33_source 0 pwl(0 0 2200n 0 2200.2n {vdd} 2300n {vdd} 2300.2n 0)
rpd33 pd33_source pd33 200
vpd33b_source pd33b_source 0 pwl(0 {vdd} 2200n {vdd} 2200.2n 0 2300n 0 2300.2n {vdd})
rpd33b pd33b_source pd33b 200

* keeper stack of the contract holding CAT from VREC
xkeeper_top keeper_mid kg vrec vrec sg13_hv_pmos w=2u l=0.45u ng=1 m=1
xkeeper_cascode cat vmid keeper_mid keeper_mid sg13_hv_pmos w=2u l=0.45u ng=1 m=1

* SPAD junction and bond wire
ccat cat 0 1.0p

* Draw current from CAT: a slow ramp through the threshold, then enough to
* hold CAT near 0 V. The ramp moves CAT by under 0.15 mV/ns, so the lag of
* the comparator adds under 1 mV. The tanh limit stops the sink at 0 V, so
* CAT cannot be driven below ground when the keeper gives up.
vdraw draw 0 pwl(0 0 10n 0 30n 5u 2030n 25u 2100n 2m 2310n 2m 2310.2n 0)
bdraw cat 0 i = v(draw) * tanh(max(v(cat), 0) / 0.05)

* sense path
xbias vdd33 0 pd33 pd33b nbias pbias cw_bias
xdivider cat vrec 0 vmid sense ref vcb cw_divider
xcomparator sense ref vcb detb vdd33 0 nbias pbias pd33 pd33b cw_comparator

* DETB load of cw_control
cdetb detb 0 60f

.control
set num_threads=1
save v(cat) v(detb) v(sense) v(ref) v(nbias) v(pbias) v(vdd33)
+ v(xcomparator.collector_sense) v(xcomparator.collector_ref) v(xcomparator.emitter)
+ v(xcomparator.follow_sense) v(xcomparator.follow_ref) v(xcomparator.follow_collector)
tran 0.1n 2450n

* recharged level and threshold crossing
let half = v(vdd33) / 2
meas tran cat_recharged avg v(cat) from=2n to=8n
meas tran detect when v(detb)=half fall=1 from=10n to=2100n
meas tran cat_trip find v(cat) at=detect
let offset_mv = (cat_trip - (cat_recharged - 0.1)) * 1000

* largest npn collector-emitter voltage, whole run
let vce_sense = v(xcomparator.collector_sense) - v(xcomparator.emitter)
let vce_ref = v(xcomparator.collector_ref) - v(xcomparator.emitter)
let vce_follow_sense = v(xcomparator.follow_collector) - v(xcomparator.follow_sense)
let vce_follow_ref = v(xcomparator.follow_collector) - v(xcomparator.follow_ref)
meas tran vce_pair_sense max vce_sense
meas tran vce_pair_ref max vce_ref
meas tran vce_follower_sense max vce_follow_sense
meas tran vce_follower_ref max vce_follow_ref
let vce_max_v = vce_pair_sense
if vce_pair_ref > vce_max_v
  let vce_max_v = vce_pair_ref
end
if vce_follower_sense > vce_max_v
  let vce_max_v = vce_follower_sense
end
if vce_follower_ref > vce_max_v
  let vce_max_v = vce_follower_ref
end

* bias settling after PD33 falls, within 1% of the awake level
meas tran nbias_awake avg v(nbias) from=2n to=8n
meas tran pbias_awake avg v(pbias) from=2n to=8n
let nbias_level = 0.99 * nbias_awake
let pbias_level = pbias_awake + 0.01 * (v(vdd33)[0] - pbias_awake)
meas tran nbias_ready when v(nbias)=nbias_level rise=1 from=2300n
meas tran pbias_ready when v(pbias)=pbias_level fall=1 from=2300n
let bias_ready = nbias_ready
if pbias_ready > bias_ready
  let bias_ready = pbias_ready
end
let bias_settle_ns = (bias_ready - 2300e-9) * 1e9

print offset_mv
print vce_max_v
print bias_settle_ns
.endc

.end
