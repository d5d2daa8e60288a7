comparator_vce bench: npn VCE while SENSE is held at 0 V as in a quench
xcomparator sense ref vcb detb vdd33 0 nbias pbias pd33 pd33b cw_comparator
vdd33 vdd33 0 {vdd}

* NBIAS from a master as cw_bias's own, as in the comparator block bench
ibias vdd33 nbias 37.5u
xmaster nbias nbias 0 0 sg13_hv_nmos w=5u l=1u ng=5 m=1
xcnbias nbias 0 cap_cmim w=8u l=8u m=1
.nodeset v(nbias)=0.95
vpbias pbias 0 {vdd - 1.1}

* cascode gates and REF at the REF ladder taps of cw_divider, awake
vvcb vcb 0 {5*167.2/(9*167.2 + 31.7)*vrec}
.param ref_level={3*167.2/(9*167.2 + 31.7)*vrec}
vref ref 0 {ref_level}
vpd33_source pd33_source 0 0
rpd33 pd33_source pd33 200
vpd33b_source pd33b_source 0 {vdd}
rpd33b pd33b_source pd33b 200

* SENSE falls from its rest level to 0 V in 1 ns, as a quench drives it
* through the divider, stays there for 20 ns, longer than a hold-off, and
* returns. The sense npn is cut off and its collector rests on its bleed.
.param rest_level={vrec/3}
vsense sense_src 0 pwl(0 {rest_level} 2n {rest_level} 3n 0 23n 0 24n {rest_level})
rsense sense_src sense 200
cdetb detb 0 60f

.control
set num_threads=1
save v(sense) v(detb) v(vdd33) v(xcomparator.emitter)
+ v(xcomparator.collector_sense) v(xcomparator.collector_ref)
+ v(xcomparator.follow_collector) v(xcomparator.follow_sense) v(xcomparator.follow_ref)
tran 10p 30n

* DETB must rest high and fall while SENSE is low
let half = v(vdd33)[0] / 2
if v(detb)[0] lt half
  echo "comparator_vce: DETB is already low before the fall"
  quit 1
end
meas tran detb_low find v(detb) at=20n
if detb_low gt half
  echo "comparator_vce: DETB did not fall with SENSE at 0 V"
  quit 1
end

* largest VCE of the input pair and the followers over the run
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
let vce_sense_max_v = vecmax(vce_sense)
print vce_max_v
print vce_sense_max_v
.endc
.end
