* cathode at rest: IP capacitance on CAT, keeper drop, REF

* supplies
vrec vrec 0 {vrec}
vdd33 vdd33 0 {vdd}

* gates at rest: recharge off, keeper on, quench and injection idle
vrch_source rch_source 0 0
rrch rch_source rch 200
vken_source ken_source 0 {vdd}
rken ken_source ken 200
vqg_source qg_source 0 0
rqg qg_source qg 100
vtest test33 0 0

* every block that touches CAT
xrechargegate vrec vdd33 0 rch ken rg kg vmid vl3 cw_recharge_gate
xrecharge cat vrec 0 rg kg vmid vl3 cw_recharge
xdivider cat vrec 0 vmid sense ref vcb cw_divider
xquench cat qg vdd33 0 cw_quench
xinject cat qg test33 vdd33 0 cw_inject

* comparator bases on SENSE and REF, as the npn arrays take them
csense sense 0 110f
cref ref 0 110f

* unit AC current into CAT
iprobe 0 cat dc 0 ac 1

* start near the awake state, as the threshold bench does
.nodeset v(xrechargegate.rch1)={vdd} v(xrechargegate.rch2)=0 v(xrechargegate.rch3)={vdd} v(xrechargegate.rch4)=0
+ v(xrechargegate.ken1)=0 v(xrechargegate.ken2)={vdd} v(xrechargegate.ken3)=0 v(xrechargegate.ken4)={vdd}
+ v(xrechargegate.kgon)={vdd} v(xrechargegate.kgbon)=0 v(xrechargegate.ryon)=0 v(xrechargegate.rybon)={vdd}
+ v(xrechargegate.ry)={vrec} v(xrechargegate.ryb)={0.34*vrec} v(xrechargegate.kgb)={vrec}
+ v(xrechargegate.vdd33_up)={vdd} v(xrechargegate.presence)={0.34*vrec + 0.65} v(xrechargegate.force_off)={vrec}
+ v(xinject.inj)=0 v(xinject.injb)={vdd} v(sense)={vrec/3} v(ref)={0.323*vrec} v(vcb)={0.54*vrec}

.control
set num_threads=1
op
let cat_rest_v = v(cat)
let keeper_drop_mv = (v(vrec) - v(cat)) * 1000
let ref_v = v(ref)
let sense_v = v(sense)
let vmid_v = v(vmid)
let kg_v = v(kg)
print cat_rest_v keeper_drop_mv ref_v sense_v vmid_v kg_v

* capacitance from the admittance at 50 MHz
ac lin 1 50meg 50meg
let ip_pf = imag(1 / v(cat)) / (2 * pi * 50e6) * 1e12
print ip_pf
.endc
.end
