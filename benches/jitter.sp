cascode-warden jitter bench

* Jitter is an estimate from .noise, since ngspice devices are silent in a
* transient: the noise of the comparator's first-stage output (the npn load
* pair), integrated from 1 MHz to 100 GHz with the circuit biased at its
* threshold, divided by the slope of that node where it crosses its trip
* level while CAT falls at 4 V/ns. Noise below 1 MHz moves the threshold
* from one count to the next and is left to the offset row.

* supplies
vdd33 vdd33 0 {vdd}
vrec vrec 0 {vrec}

* mid-rail through a real source impedance
vmid_source vmid_source 0 {0.34*vrec}
rmid vmid_source vmid 1k
cmid vmid 0 1p

* awake
vpd33_source pd33_source 0 0
rpd33 pd33_source pd33 200
vpd33b_source pd33b_source 0 {vdd}
rpd33b pd33b_source pd33b 200

* CAT: a level set to the threshold plus a 4 V/ns fall through it
vcat cat_level 0 dc {vrec - 0.3} ac 1
vramp cat_drive cat_level pwl(0 0 2n 0 2.2n -0.8)
rsource cat_drive cat 10
ccat cat 0 1.0p

* sense path
xbias vdd33 0 pd33 pd33b nbias pbias cw_bias
xdivider cat vrec 0 vmid sense ref vcb cw_divider
xcomparator sense ref vcb detb vdd33 0 nbias pbias pd33 pd33b cw_comparator

* DETB load of cw_control
cdetb detb 0 60f

.control
set num_threads=1

* find the threshold: DETB at half swing, CAT swept upwards
dc vcat 3.9 5.3 0.5m
let half = v(vdd33) / 2
let decision = v(xcomparator.load_sense) - v(xcomparator.load_ref)
meas dc level_trip when v(detb)=half rise=1
meas dc decision_trip find decision at=level_trip
set level_trip_value = "$&level_trip"
set decision_trip_value = "$&decision_trip"

* output noise of the decision node, biased at the threshold
alter vcat dc = $level_trip_value
noise v(xcomparator.load_sense, xcomparator.load_ref) vcat dec 20 1e6 100e9
setplot noise2
set noise_value = "$&onoise_total"

* slope of the decision node through its trip level, CAT from 0.2 V above
* the threshold down at 4 V/ns
let start_level = $level_trip_value + 0.2
set start_value = "$&start_level"
alter vcat dc = $start_value
tran 1p 3n
let decision = v(xcomparator.load_sense) - v(xcomparator.load_ref)
let cat_slope = deriv(v(cat))
let decision_slope = deriv(decision)
meas tran decision_cross when decision=$decision_trip_value cross=1 from=2n
meas tran slope_cat find cat_slope at=decision_cross
meas tran slope_decision find decision_slope at=decision_cross

let jitter_ps = $noise_value / abs(slope_decision) * 1e12
print jitter_ps
.endc

.end
