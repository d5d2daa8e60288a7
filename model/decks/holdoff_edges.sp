* hold-off edges: QG to the ramp start, Schmitt trip to HEND, RCH time-out

* supplies and the real bias, awake
vdd33 vdd33 0 {vdd}
vpd33_source pd33_source 0 0
rpd33 pd33_source pd33 200
vpd33b_source pd33b_source 0 {vdd}
rpd33b pd33b_source pd33b 200
xbias vdd33 0 pd33 pd33b nbias pbias cw_bias
xdut vdd33 0 nbias pd33 qg rch hend tout cw_holdoff
vrch rch_src 0 pwl(0 0 28n 0 28.2n {vdd})
rrch rch_src rch 200
crch rch 0 50f
chend hend 0 20f
ctout tout 0 10f

* QG from a driver of about 100 Ohm with a 0.2 ns edge, loaded as in the front end
vqg qg_src 0 pwl(0 0 20n 0 20.2n {vdd} 27n {vdd} 27.2n 0)
rqg qg_src qg 100
cqg qg 0 0.3p

* the ramp's trip level from the DC sweep, as a level for the measurement
vtrip trip_level 0 {trip}

.control
set num_threads=1
tran 5p 36n 15n
let half = v(vdd33)[length(v(vdd33)) - 1] / 2
meas tran qg_s when v(qg)=half rise=1
meas tran start_s when v(xdut.qgs)=half rise=1
meas tran trip_s when v(xdut.hramp)=v(trip_level) fall=1
meas tran end_s when v(hend)=half rise=1
meas tran rch_s when v(rch)=half rise=1
meas tran tout_s when v(tout)=half rise=1
let input_ns = (start_s - qg_s) * 1e9
let output_ns = (end_s - trip_s) * 1e9
let whole_ns = (end_s - qg_s) * 1e9
let timeout_ns = (tout_s - rch_s) * 1e9
print input_ns output_ns whole_ns timeout_ns
.endc
.end
