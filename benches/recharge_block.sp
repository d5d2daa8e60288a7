recharge block bench: CAT rise through the PMOS stack alone
xrecharge cat vrec 0 rg kg vmid vl3 cw_recharge
vrec_source vrec 0 {vrec}

* cathode: SPAD, bond wire and the rest of the IP load, held at 0 V by
* the quench until 0.5 ns
ccat cat 0 1.7p
shold cat 0 hold 0 hold_switch
vhold hold 0 pwl(0 1 0.5n 1 0.55n 0)
.model hold_switch sw(vt=0.5 ron=10 roff=1e12)

* VMID and VL3 from their ladder and capacitors, keeper off
vvmid vmid_src 0 {0.34*vrec}
rvmid vmid_src vmid 1k
cvmid vmid 0 20p
vvl3 vl3_src 0 {0.6*vrec}
rvl3 vl3_src vl3 1k
cvl3 vl3 0 2.5p
vkg kg 0 {vrec}

* RG from the level shifter: VREC down to VMID, 0.2 ns edge through 200 Ohm
vrg rg_src 0 pwl(0 {vrec} 1n {vrec} 1.2n {0.34*vrec})
rrg rg_src rg 200

* hold the 3.3 V corner supply in the deck for the row's corners
vdd33 vdd33 0 {vdd}
rdd33 vdd33 0 1k

.control
set num_threads=1
tran 5p 8n

* RG halfway down to CAT at 90% of VREC
let rg_half = (v(rg)[0] + 0.34 * v(vrec)[0]) / 2
let cat_high = 0.9 * v(vrec)[0]
meas tran start when v(rg)=rg_half fall=1
meas tran done when v(cat)=cat_high rise=1
let rise_ns = (done - start) * 1e9
print rise_ns
.endc
.end
