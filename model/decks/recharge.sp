* recharge: RCH to RG through the level shifter, stack current into the cathode

* supplies; the stack takes VREC through its own source to read its current
vrec vrec 0 {vrec}
vstack vrec stack_rail 0
vdd33 vdd33 0 {vdd}

* RCH from cw_control with a 0.1 ns edge, keeper off while the cycle runs
vrch_source rch_source 0 pwl(0 0 20n 0 20.1n {vdd})
rrch rch_source rch 200
vken ken 0 0
xrechargegate vrec vdd33 0 rch ken rg kg vmid vl3 cw_recharge_gate
xrecharge cat stack_rail 0 rg kg vmid vl3 cw_recharge

* cathode: SPAD and the rest of the IP load, held at 0 V by the quench until
* the recharge starts
ccat cat 0 {ccat}

* threshold at the cathode, as a level for the measurement
vthreshold threshold 0 {vth}
shold cat 0 hold 0 hold_switch
vhold hold 0 pwl(0 1 20n 1 20.05n 0)
.model hold_switch sw(vt=0.5 ron=10 roff=1e12)

.nodeset v(xrechargegate.rch1)={vdd} v(xrechargegate.rch2)=0 v(xrechargegate.rch3)={vdd} v(xrechargegate.rch4)=0
+ v(xrechargegate.ken1)={vdd} v(xrechargegate.ken2)=0 v(xrechargegate.ken3)={vdd} v(xrechargegate.ken4)=0
+ v(xrechargegate.ryon)=0 v(xrechargegate.rybon)={vdd}
+ v(xrechargegate.ry)={vrec} v(xrechargegate.ryb)={0.34*vrec}
+ v(xrechargegate.vdd33_up)={vdd} v(xrechargegate.presence)={0.34*vrec + 0.65} v(xrechargegate.force_off)={vrec}

.control
set num_threads=1
tran 5p 26n 15n
let half = v(vdd33)[length(v(vdd33)) - 1] / 2
let rg_mid = (v(vrec)[0] + v(vmid)[0]) / 2
meas tran rch_s when v(rch)=half rise=1
meas tran rg_s when v(rg)=rg_mid fall=1
meas tran reach_s when v(cat)=v(threshold) rise=1
meas tran stack_avg avg i(vstack) from=rg_s to=reach_s
let gate_ns = (rg_s - rch_s) * 1e9
let stack_ma = stack_avg * 1e3
let reach_ns = (reach_s - rg_s) * 1e9
print gate_ns stack_ma reach_ns
.endc
.end
