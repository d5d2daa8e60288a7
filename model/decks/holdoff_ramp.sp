* hold-off ramp: current, capacitance and Schmitt trip along the ramp

* supplies and the real bias, awake
vdd33 vdd33 0 {vdd}
vpd33_source pd33_source 0 0
rpd33 pd33_source pd33 200
vpd33b_source pd33b_source 0 {vdd}
rpd33b pd33b_source pd33b 200
xbias vdd33 0 pd33 pd33b nbias pbias cw_bias
xdut vdd33 0 nbias pd33 qg rch hend tout cw_holdoff
vrch rch 0 0
chend hend 0 20f
ctout tout 0 10f

* QG high, so the starved branch discharges the ramp node, held here by a source
vqg qg 0 {vdd}
vramp xdut.hramp 0 dc {vdd} ac 1

.control
set num_threads=1

* ramp current and Schmitt output along the ramp, from above the highest
* VDD33 down; the model keeps the points below the corner's own
dc vramp 3.6 0 -5m
let ramp_v = v(xdut.hramp)
let ramp_current = -i(vramp)
let trip = v(xdut.htrip)
wrdata holdoff_ramp.txt ramp_v ramp_current trip

* node capacitance at 50 MHz every 100 mV down the ramp
* Each level needs its own lines, since a vector made before an analysis is
* out of reach in the plot that the analysis makes.
@levels@
.endc
.end
