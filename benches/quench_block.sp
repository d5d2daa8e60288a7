quench block bench: CAT fall through the NMOS stack alone
xquench cat qg vdd33 0 cw_quench
vdd33 vdd33 0 {vdd}

* cathode: SPAD, bond wire and the rest of the IP load, charged to VREC
ccat cat 0 1.7p
.ic v(cat)={vrec}

* QG from the control's driver: 0.15 ns edge through 200 Ohm
vqg qg_src 0 pwl(0 0 1n 0 1.15n {vdd})
rqg qg_src qg 200

.control
set num_threads=1
tran 5p 6n uic

* 90% to 10% of the charged level
let level_high = 0.9 * v(cat)[0]
let level_low = 0.1 * v(cat)[0]
meas tran high when v(cat)=level_high fall=1
meas tran low when v(cat)=level_low fall=1
let fall_ns = (low - high) * 1e9
print fall_ns
.endc
.end
