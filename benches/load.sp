load bench: IP capacitance on CAT and the keeper's drop at rest
.include ../spice/cw_frontend.spice
.include supplies.sp

.param freq=50meg
.param amplitude=50u
.param start=1100n

xsupply vrec vdd33 vdd12 vss bench_supplies
xdut cat vrec vdd33 vdd12 vss pd test pulse cw_frontend
cpulse pulse 0 20f

* sleep while the rails come up, release at 60 ns, then rest for 1 us
vpd pd_src 0 pwl(0 0 20n {vdd12} 60n {vdd12} 60.1n 0)
rpd pd_src pd 100
vtest test_src 0 0
rtest test_src test 100

* small sine current into CAT from 1.1 us; no SPAD, so CAT carries the IP alone
iprobe 0 cat sin(0 {amplitude} {freq} {start})

* the same drive into 0.5 pF and 1 kOhm, a check of the arithmetic
vcheck check_rail 0 5
rcheck check_rail check 1k
ccheck check 0 0.5p
icheck 0 check sin(0 {amplitude} {freq} {start})

.control
set num_threads=1
save v(cat) v(vrec) v(check)
tran 0.05n 1400n 0 0.2n

* keeper drop after 1 us of rest
let drop = v(vrec) - v(cat)
meas tran drop_avg avg drop from=1050n to=1100n
let keeper_drop_mv = drop_avg * 1000

* quadrature part of the admittance over the last ten cycles
let omega = 2 * pi * 50e6
let phase = omega * (time - 1100e-9)
meas tran cat_mean avg v(cat) from=1200n to=1400n
meas tran check_mean avg v(check) from=1200n to=1400n
let cat_sin = (v(cat) - cat_mean) * sin(phase)
let cat_cos = (v(cat) - cat_mean) * cos(phase)
let check_sin = (v(check) - check_mean) * sin(phase)
let check_cos = (v(check) - check_mean) * cos(phase)
meas tran cat_a integ cat_sin from=1200n to=1400n
meas tran cat_b integ cat_cos from=1200n to=1400n
meas tran check_a integ check_sin from=1200n to=1400n
meas tran check_b integ check_cos from=1200n to=1400n
let scale = 2 / 200e-9
let ip_pf = -50e-6 * cat_b * scale / (omega * ((cat_a * scale)^2 + (cat_b * scale)^2)) * 1e12
let check_pf = -50e-6 * check_b * scale / (omega * ((check_a * scale)^2 + (check_b * scale)^2)) * 1e12

* print the load only when the check circuit reads 0.5 pF within 1%
print check_pf
print keeper_drop_mv
if abs(check_pf - 0.5) < 0.005
  let ip_load_pf = ip_pf
  print ip_load_pf
else
  echo "check circuit reads the wrong capacitance, no load figure"
end
.endc
.end
