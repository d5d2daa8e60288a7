* comparator: SENSE to DETB both ways at 100 mV overdrive, base currents

* supplies and the real bias, awake
vdd33 vdd33 0 {vdd}
vpd33_source pd33_source 0 0
rpd33 pd33_source pd33 200
vpd33b_source pd33b_source 0 {vdd}
rpd33b pd33b_source pd33b 200
xbias vdd33 0 pd33 pd33b nbias pbias cw_bias
xcomparator sense ref vcb detb vdd33 0 nbias pbias pd33 pd33b cw_comparator

* cascode gate from the REF ladder tap
vvcb vcb 0 {0.52*vrec}

* REF 100 mV below the rest level at the cathode. SENSE crosses it both ways
* in 0.15 ns, about the avalanche's slew through the compensated divider,
* from 200 Ohm, so the base currents show as drops across the resistors.
.param ref_level={vrec/3 - 0.1/3}
vref ref_src 0 {ref_level}
rref ref_src ref 200
vsense sense_src 0 pwl(0 {ref_level + 0.1} 3n {ref_level + 0.1} 3.15n {ref_level - 0.1}
+ 10n {ref_level - 0.1} 10.15n {ref_level + 0.1})
rsense sense_src sense 200

* DETB load of cw_control
cdetb detb 0 60f

.nodeset v(nbias)=0.95 v(sense)={ref_level + 0.1} v(ref)={ref_level} v(detb)={vdd}
+ v(xcomparator.emitter)={vrec/3 - 0.75}
+ v(xcomparator.collector_sense)={0.52*vrec - 1.1} v(xcomparator.collector_ref)={0.52*vrec - 1.1}
+ v(xcomparator.load_sense)={vdd-0.5} v(xcomparator.load_ref)={vdd-0.22}
+ v(xcomparator.follow_sense)={vdd-1.3} v(xcomparator.follow_ref)={vdd-1.05}
+ v(xcomparator.follow_collector)={vdd-0.27}

.control
set num_threads=1

* base currents at rest, SENSE above REF
op
let ib_sense_ua = (v(sense_src) - v(sense)) / 200 * 1e6
let ib_ref_ua = (v(ref_src) - v(ref)) / 200 * 1e6
print ib_sense_ua ib_ref_ua

tran 2p 17n
let half = v(vdd33)[0] / 2
if v(detb)[0] lt half
  echo "model comparator: DETB is already low before the step"
  quit 1
end
meas tran fall_cross when v(sense)=v(ref) fall=1
meas tran fall_trip when v(detb)=half fall=1
meas tran rise_cross when v(sense)=v(ref) rise=1
meas tran rise_trip when v(detb)=half rise=1
let fall_ns = (fall_trip - fall_cross) * 1e9
let rise_ns = (rise_trip - rise_cross) * 1e9
print fall_ns rise_ns
.endc
.end
