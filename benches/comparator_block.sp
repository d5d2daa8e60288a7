comparator block bench: SENSE to DETB at 100 mV overdrive
xcomparator sense ref vcb detb vdd33 0 nbias pbias pd33 pd33b cw_comparator
vdd33 vdd33 0 {vdd}

* NBIAS from a master as cw_bias's own (5 um in 1 um fingers, cap_cmim on
* the gate), fed with 37.5 uA so that the tail takes 0.6 mA and each
* follower sink 0.3 mA
ibias vdd33 nbias 37.5u
xmaster nbias nbias 0 0 sg13_hv_nmos w=5u l=1u ng=5 m=1
xcnbias nbias 0 cap_cmim w=8u l=8u m=1

* Start NBIAS near its level, as the threshold bench does. From 0 V the
* operating point of the extracted cell diverges at tt, with an HBT
* self-heating node at NaN.
.nodeset v(nbias)=0.95

* PBIAS is not used by the cell, held at its level in cw_bias
vpbias pbias 0 {vdd - 1.1}

* cascode gate level from the REF ladder tap
vvcb vcb 0 {0.52*vrec}

* awake, each control through a source resistance
vpd33_source pd33_source 0 0
rpd33 pd33_source pd33 200
vpd33b_source pd33b_source 0 {vdd}
rpd33b pd33b_source pd33b 200

* REF 100 mV below the rest level at the cathode. SENSE steps from 100 mV
* above REF to 100 mV below it in 0.15 ns, about the avalanche's slew
* through the divider, from a 200 Ohm source.
.param ref_level={vrec/3 - 0.1/3}
vref ref 0 {ref_level}
vsense sense_src 0 pwl(0 {ref_level + 0.1} 3n {ref_level + 0.1} 3.15n {ref_level - 0.1})
rsense sense_src sense 200

* DETB load of cw_control
cdetb detb 0 60f

.control
set num_threads=1
tran 2p 8n

* SENSE crossing REF to DETB at half VDD33
let half = v(vdd33)[0] / 2
let ref_dc = v(ref)[0]
if v(detb)[0] lt half
  echo "comparator_block: DETB is already low before the step"
  quit 1
end
meas tran cross when v(sense)=ref_dc fall=1
meas tran trip when v(detb)=half fall=1
let delay_ns = (trip - cross) * 1e9
print delay_ns
.endc
.end
