holdoff bench: hold-off and recharge time-out of cw_holdoff on its own bias
.include supplies.sp

xsupply vrec vdd33 vdd12 vss bench_supplies
xbias vdd33 vss pd33 pd33b nbias pbias cw_bias
xdut vdd33 vss nbias pd33 qg rch hend tout cw_holdoff

* awake bias, as cw_control drives it
vpd33 pd33_src 0 0
rpd33 pd33_src pd33 200
vpd33b pd33b_src 0 {vdd}
rpd33b pd33b_src pd33b 200

* QG and RCH from drivers of about 100 Ohm with 0.2 ns edges, loaded as in the front end
vqg qg_src 0 pwl(0 0 400n 0 400.2n {vdd} 420n {vdd} 420.2n 0)
rqg qg_src qg 100
cqg qg 0 0.3p
vrch rch_src 0 pwl(0 0 440n 0 440.2n {vdd} 460n {vdd} 460.2n 0)
rrch rch_src rch 200
crch rch 0 50f
chend hend 0 20f
ctout tout 0 10f

.control
set num_threads=1
tran 10p 470n 380n 20p
let half = v(vdd33)[length(v(vdd33))-1] / 2
meas tran holdoff_s trig v(qg) val=half rise=1 targ v(hend) val=half rise=1
meas tran timeout_s trig v(rch) val=half rise=1 targ v(tout) val=half rise=1
meas tran nbias_v find v(nbias) at=399n
let holdoff_ns = holdoff_s * 1e9
let timeout_ns = timeout_s * 1e9
print holdoff_ns
print timeout_ns
print nbias_v
.endc
.end
