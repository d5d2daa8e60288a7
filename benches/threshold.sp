cascode-warden threshold bench

* supplies
vdd33 vdd33 0 {vdd}
vrec vrec 0 {vrec}

* awake, recharge off, keeper on, each through a source resistance
vpd33_source pd33_source 0 0
rpd33 pd33_source pd33 200
vpd33b_source pd33b_source 0 {vdd}
rpd33b pd33b_source pd33b 200
vrch_source rch_source 0 0
rrch rch_source rch 200
vken_source ken_source 0 {vdd}
rken ken_source ken 200

* keeper and its gate from the real cells, recharge switch held off at VREC
xrechargegate vrec vdd33 0 rch ken rg_idle kg vmid vl3 cw_recharge_gate
xrecharge cat vrec 0 vrec kg vmid vl3 cw_recharge

* Force CAT along a ramp below VREC. The first sweep point leaves CAT free
* at the level that the keeper holds, and from the second on a 1000 S
* conductance holds CAT at VREC less the ramp's depth. The steps run 5 mV
* apart for the first 50 mV, 1 mV apart from 50 to 190 mV below VREC,
* where the trip of any offset up to 40 mV lies with the keeper's drop of
* up to 30 mV, and 50 mV apart down to 0 V. A forced cathode has no step
* where the keeper runs out of current, which a current draw had.
vlevel level 0 0
bforce cat 0 i = pwl(v(level), 0, 0, 1, 1000)
+ * (v(cat) - max(v(vrec) - pwl(v(level), 1, 0, 11, 0.05, 151, 0.19, 261, 5.69), 0))

* sense path
xbias vdd33 0 pd33 pd33b nbias pbias cw_bias
xdivider cat vrec 0 vmid sense ref vcb cw_divider
xcomparator sense ref vcb detb vdd33 0 nbias pbias pd33 pd33b cw_comparator

* DETB load of cw_control
cdetb detb 0 60f

* Give every node 100 pA/V to ground. With CAT near 0 V the cut-off npns
* carry no current, and their self-heating node stalls the DC sweep in the
* cold without it.
.options rshunt=1e10

* Raise gmin to 10 pS. With the default 1 pS some ss_cold mismatch samples
* lost the rest operating point in gmin stepping, with a singular matrix at
* a dummy npn's inner base and then NaN. At 10 pS the offset of a sample
* that converged either way moved by 0.0005 mV.
.options gmin=1e-11

* Start near the awake state. The keeper gate's level shifter latches and
* the cold npns make the operating point hard to find without a hint. A
* nodeset on a node that a cell no longer has is only a warning. Every
* comparator node gets a hint, because a collector left at 0 V forward-biases
* the input npns' collector junctions on the first iteration, and at ss_cold
* most mismatch samples then lost the operating point.
.nodeset v(kg)={0.34*vrec + 0.65} v(vmid)={0.34*vrec} v(rg_idle)={vrec} v(cat)={vrec}
+ v(xrechargegate.rch1)={vdd} v(xrechargegate.rch2)=0 v(xrechargegate.rch3)={vdd} v(xrechargegate.rch4)=0
+ v(xrechargegate.ken1)=0 v(xrechargegate.ken2)={vdd} v(xrechargegate.ken3)=0 v(xrechargegate.ken4)={vdd}
+ v(xrechargegate.kgon)={vdd} v(xrechargegate.kgbon)=0 v(xrechargegate.ryon)=0 v(xrechargegate.rybon)={vdd}
+ v(xrechargegate.ry)={vrec} v(xrechargegate.ryb)={0.34*vrec} v(xrechargegate.kgb)={vrec}
+ v(xrechargegate.vdd33_up)={vdd} v(xrechargegate.presence)={0.34*vrec + 0.65} v(xrechargegate.force_off)={vrec}
+ v(nbias)=0.95 v(sense)={vrec/3} v(ref)={0.323*vrec} v(vcb)={0.54*vrec}
+ v(xcomparator.vcb_internal)={0.54*vrec} v(xcomparator.emitter)={vrec/3 - 0.75}
+ v(xcomparator.collector_sense)={0.54*vrec - 1.1} v(xcomparator.collector_ref)={0.54*vrec - 1.1}
+ v(xcomparator.load_sense)={vdd-0.5} v(xcomparator.load_ref)={vdd-0.22}
+ v(xcomparator.follow_sense)={vdd-1.3} v(xcomparator.follow_ref)={vdd-1.05}
+ v(xcomparator.follow_collector)={vdd-0.27} v(xcomparator.restore_tail)={vdd - 2.2}
+ v(xcomparator.mirror_pull)={vdd-0.9} v(xcomparator.mirror_push)={vdd-1.9}
+ v(xcomparator.pull_gate)=0.75 v(detb)={vdd}

.control
set num_threads=1
save v(cat) v(detb) v(vdd33)
+ v(xcomparator.collector_sense) v(xcomparator.collector_ref) v(xcomparator.emitter)
+ v(xcomparator.follow_sense) v(xcomparator.follow_ref) v(xcomparator.follow_collector)

* Ramp from rest to 0 V in one sweep, as the first analysis. Later
* analyses in the same run found their first point afresh but came out of
* some mismatch samples far from a solution (SENSE 350 mV low at rest), and
* the points after it took several steps to return.
dc vlevel 0 261 1
let cat_rest = v(cat)[0]
let half = v(vdd33)[0] / 2
let cat_low_v = vecmin(v(cat))
if v(detb)[0] lt half
  echo "threshold: DETB is already low at rest"
  quit 1
end

* largest npn collector-emitter voltage over the whole ramp
let vce_sense = v(xcomparator.collector_sense) - v(xcomparator.emitter)
let vce_ref = v(xcomparator.collector_ref) - v(xcomparator.emitter)
let vce_follow_sense = v(xcomparator.follow_collector) - v(xcomparator.follow_sense)
let vce_follow_ref = v(xcomparator.follow_collector) - v(xcomparator.follow_ref)
let vce_max_v = vecmax(vce_sense)
if vecmax(vce_ref) gt vce_max_v
  let vce_max_v = vecmax(vce_ref)
end
if vecmax(vce_follow_sense) gt vce_max_v
  let vce_max_v = vecmax(vce_follow_sense)
end
if vecmax(vce_follow_ref) gt vce_max_v
  let vce_max_v = vecmax(vce_follow_ref)
end

* Find the first point below half rail. DETB falls monotonically with CAT,
* so the points above half rail are exactly the leading ones.
let above = v(detb) gt half
let trip_index = floor(mean(above) * length(above) + 0.5)
if trip_index ge length(above)
  echo "threshold: DETB never fell"
  quit 1
end
let later = above[trip_index, length(above) - 1]
if vecmax(later) gt 0
  echo "threshold: DETB does not fall monotonically with CAT"
  quit 1
end
if trip_index le 11
  echo "threshold: the trip lies above the fine part of the ramp"
  quit 1
end
if trip_index gt 151
  echo "threshold: the trip lies below the fine part of the ramp"
  quit 1
end

* Interpolate CAT at the crossing. The offset is taken against the
* threshold 100 mV below the level that the keeper holds at rest.
let detb_before = v(detb)[trip_index - 1]
let detb_after = v(detb)[trip_index]
let cat_before = v(cat)[trip_index - 1]
let cat_after = v(cat)[trip_index]
let cat_trip = cat_before + (cat_after - cat_before) * (detb_before - half) / (detb_before - detb_after)
let offset_mv = (cat_trip - (cat_rest - 0.1)) * 1000

print cat_rest
print cat_low_v
print offset_mv
print vce_max_v
.endc

.end
