# cw_divider layout

source [file join [file dirname [info script]] common.tcl]

load cw_divider -silent
snap internal

# sense ladder: eight rhigh units of 7 x 179 um, each resistor of the
# schematic as two units in series, a dummy at each end
# columns: dummy, R2a, R1a, R3a, R3b, R1b, R2b, dummy
gen xsense 0 0 sg13g2::rhigh xsense w 7 l 179 m 1 nx 8 bar 0 guard 1 snake 0
proc sense_x {column} { return [expr {4.52 + 7.48 * $column}] }
set sense_bottom 1.21
set sense_top 180.69

# compensation capacitors, top plates to CAT: C1 across the ladder, C2 to
# C4 on the middle of each two-unit resistor
gen xcomp 20 -30 sg13g2::cap_cmim xcomp w 11 l 11
gen xcompr1 12 194 sg13g2::cap_cmim xcompr1 w 12.3 l 12.3
gen xcompr2 44 194 sg13g2::cap_cmim xcompr2 w 3.9 l 3.9
gen xcompr3 52 194 sg13g2::cap_cmim xcompr3 w 3.9 l 3.9

# sense ladder bottom heads: SENSE at -3, CAT at -5, VSS at -7
foreach {column level} {0 -7 1 -3 2 -5 3 -3 4 -7 5 -3 6 -7 7 -7} {
    set x [sense_x $column]
    vwire metal2 $x $sense_bottom $level
    via via2 $x $level
}
hwire metal3 -3 [sense_x 1] [sense_x 5]
hwire metal3 -5 16.5 [sense_x 2]
hwire metal3 -7 -2.5 [sense_x 7]

# sense ladder top heads: R3 bridged, R1 at 184, R2 at 186, dummies to VSS at 188
rect metal2 [expr {[sense_x 3] + 3.43}] 180.505 [expr {[sense_x 4] - 3.43}] 180.875
foreach {column level} {2 184 5 184 1 186 6 186 0 188 7 188} {
    set x [sense_x $column]
    vwire metal2 $x $sense_top $level
    via via2 $x $level
}
hwire metal3 184 [sense_x 2] [sense_x 5]
hwire metal3 186 [sense_x 1] [sense_x 6]
hwire metal3 188 -2.5 [sense_x 7]

# VSS spine on Metal4 joining the bars and the ring
vwire metal4 -2.2 -7.25 188.25 0.6
via via3 -2.2 -7
via via3 -2.2 188
rect metal1 -2.6 89.5 0.54 91.5
rect metal2 -2.6 89.5 -1.8 91.5
via via1 -2.2 90.0
via via2 -2.2 91.0
rect metal3 -2.6 90.6 -1.8 91.4
via via3 -2.2 91.0 0.3

# SENSE to the bottom plate on Metal5
via via3 36.8 -3.0
vwire metal4 36.8 -2.7 -21.6 0.6
via via4 36.8 -21.2
rect metal5 31.8 -21.7 37.3 -20.7

# CAT to the top plate on TopMetal1
via via3 16.7 -5.0
vwire metal4 16.7 -4.7 -23.6 0.6
rect metal4 16.1 -23.6 17.3 -21.9
via via4 16.7 -22.7
rect metal5 15.4 -24.0 18.0 -21.5
via via5 16.7 -22.75 0.9
rect metal6 14.9 -24.6 22.0 -20.9

# REF ladder: nine rhigh units of 20 x 167.2 um in a serpentine between
# dummies, the 31.7 um head unit below it
gen xref 80 0 sg13g2::rhigh xref w 20 l 167.2 m 1 nx 11 bar 0 guard 1 snake 0
gen xtop 80 -42.3 sg13g2::rhigh xtop w 20 l 31.7 m 1 nx 1 bar 0 guard 1 snake 0
proc ref_x {column} { return [expr {91.02 + 20.48 * $column}] }
set ref_bottom 1.21
set ref_top 168.89

# serpentine bridges: tap7, VCB, REF, tap1 below; tap8, tap6, tap4, tap2 above
foreach column {2 4 6 8} {
    rect metal2 [expr {[ref_x $column] + 9.93}] 1.025 [expr {[ref_x [expr {$column + 1}]] - 9.93}] 1.395
}
foreach column {1 3 5 7} {
    rect metal2 [expr {[ref_x $column] + 9.93}] 168.705 [expr {[ref_x [expr {$column + 1}]] - 9.93}] 169.075
}

# dummies and the ladder foot to VSS
foreach column {0 10} {
    vwire metal2 [ref_x $column] $ref_bottom -7
    via via2 [ref_x $column] -7
}
foreach column {0 9 10} {
    vwire metal2 [ref_x $column] $ref_top 175
    via via2 [ref_x $column] 175
}
hwire metal3 -7 [sense_x 7] 310.3
hwire metal3 175 [ref_x 0] 310.3
vwire metal4 310.0 -7.3 175.3 0.6
via via3 310.0 -7
via via3 310.0 175

# REF ladder ring to the spine
rect metal1 306.3 80.0 310.6 82.0
rect metal2 308.6 80.0 310.6 82.0
via via1 309.0 80.5
via via2 309.0 81.5
rect metal3 308.6 81.0 310.6 82.0
via via3 310.0 81.5

# VCB and REF taps
set vcb_x [expr {([ref_x 4] + [ref_x 5]) / 2.0}]
set ref_tap_x [expr {([ref_x 6] + [ref_x 7]) / 2.0}]
vwire metal2 $vcb_x $ref_bottom -12.0
vwire metal2 $ref_tap_x $ref_bottom -12.0

# tap9: ladder head unit top to the first serpentine unit
vwire metal2 [ref_x 1] $ref_bottom -9.2
hwire metal2 -9.1 98.0 [expr {[ref_x 1] + 0.2}] 0.4

# ring side at xring to the VSS bar at -7 through a landing from x to x + 1.4
proc ring_to_vss {xring x} {
    rect metal1 [expr {min($xring, $x)}] -30.0 [expr {max($xring, $x + 1.4)}] -28.0
    rect metal2 $x -30.0 [expr {$x + 1.4}] -28.0
    via via1 [expr {$x + 0.4}] -29.5
    via via2 [expr {$x + 0.4}] -28.5
    rect metal3 $x -29.0 [expr {$x + 1.4}] -28.0
    via via3 [expr {$x + 0.9}] -28.5
    vwire metal4 [expr {$x + 0.9}] -28.8 -6.7 0.6
    via via3 [expr {$x + 0.9}] -7
}

# head unit ring to VSS
ring_to_vss 80.54 77.0

# keeper replica gate pull-up: 0.5 x 300 um as six 50 um units in series
gen xpull 110 -65 sg13g2::rhigh xpull w 0.5 l 50 m 1 nx 6 bar 0 guard 1 snake 0
proc pull_x {column} { return [expr {111.27 + 0.98 * $column}] }
foreach column {1 3} {
    rect metal2 [expr {[pull_x $column] + 0.18}] -63.975 [expr {[pull_x [expr {$column + 1}]] - 0.18}] -63.605
}
foreach column {0 2 4} {
    rect metal2 [expr {[pull_x $column] + 0.18}] -13.495 [expr {[pull_x [expr {$column + 1}]] - 0.18}] -13.125
}
ring_to_vss 116.9 118.6

# keeper replica (32 um in 4 fingers, cascode 100 um in 10 fingers, as the
# keeper and the recharge cascode) and the gate clamp (8 um). The rings
# carry contacts on their sides only, so each gate leaves its lower bar
# on Metal1 across the ring.
proc pmos {name x y width fingers} {
    gen $name $x $y sg13g2::sg13_hv_pmos $name w $width l 0.45 nf $fingers m 1 \
        guard 1 full_metal 0 gbc 0 gtc 0 conn_gates 1 topc 1 botc 1 viagate 0
}
proc pstrip {x i} { return [expr {$x + 1.28 + 0.83 * $i}] }
proc pwidth {fingers} { return [expr {2.56 + 0.83 * $fingers}] }
proc ptap {x fingers first y} {
    for {set i $first} {$i <= $fingers} {incr i 2} {
        rect via2 [expr {[pstrip $x $i] - 0.1}] [expr {$y - 0.2}] [expr {[pstrip $x $i] + 0.1}] [expr {$y + 0.2}]
    }
}
# gate from the lower bar down to a Metal3 bar at level
proc gate_drop {x y level} {
    rect metal1 [expr {$x - 0.215}] [expr {$y - 2.0}] [expr {$x + 0.215}] [expr {$y + 0.08}]
    via via1 $x [expr {$y - 1.7}]
    rect metal2 [expr {$x - 0.2}] [expr {$level - 0.2}] [expr {$x + 0.2}] [expr {$y - 1.5}]
    via via2 $x $level
}

set py -75.0
set rep1_x 125.0
set rep2_x 134.0
set clamp_x 148.0
pmos xrep1 $rep1_x $py 8 4
pmos xrep2 $rep2_x $py 10 10
pmos xclamp $clamp_x $py 8 1

# replica_mid: keeper replica drains, cascode replica sources and its ring
ptap $rep1_x 4 0 -73.0
ptap $rep2_x 10 1 -73.0
set rep2_ring [expr {$rep2_x + [pwidth 10] - 0.77}]
ring_tie $rep2_ring [expr {$rep2_ring + 1.6}] -73.0
hwire metal3 -73.0 [expr {[pstrip $rep1_x 0] - 0.2}] [expr {$rep2_ring + 2.1}] 0.4

# VREC: keeper replica sources and ring, pull-up top
ptap $rep1_x 4 1 -71.5
set rep1_ring [expr {$rep1_x + [pwidth 4] - 0.77}]
ring_tie $rep1_ring [expr {$rep1_ring + 1.6}] -71.5
vwire metal2 [pull_x 0] -63.79 -71.7
via via2 [pull_x 0] -71.5
hwire metal3 -71.5 [expr {[pull_x 0] - 0.2}] [expr {$rep1_ring + 2.1}] 0.4

# ladder_top: cascode replica drains to the head unit
ptap $rep2_x 10 0 -64.5
hwire metal3 -64.5 89.8 [expr {[pstrip $rep2_x 10] + 0.2}] 0.4
via via2 90.0 -64.5
vwire metal2 90.0 -64.7 -41.0

# KGR: pull-up foot, keeper replica gate, clamp source and ring
vwire metal2 [pull_x 5] -63.79 -78.2
via via2 [pull_x 5] -78.0
gate_drop 127.5 [expr {$py + 1.14}] -78.0
ptap $clamp_x 1 1 -70.0
set clamp_ring [expr {$clamp_x + [pwidth 1] - 0.77}]
ring_tie $clamp_ring [expr {$clamp_ring + 1.6}] -70.0
hwire metal3 -70.0 [expr {[pstrip $clamp_x 1] - 0.2}] [expr {$clamp_ring + 2.1}] 0.4
set kgr_x [expr {$clamp_ring + 1.8}]
via via3 $kgr_x -70.0
vwire metal4 $kgr_x -69.7 -78.3 0.6
via via3 $kgr_x -78.0
hwire metal3 -78.0 [expr {[pull_x 5] - 0.2}] [expr {$kgr_x + 0.3}] 0.4

# VMID: cascode replica and clamp gates
gate_drop 139.5 [expr {$py + 1.14}] -80.0
gate_drop [expr {$clamp_x + 1.695}] [expr {$py + 1.14}] -80.0
hwire metal3 -80.0 139.3 [expr {$kgr_x + 1.5}] 0.4

# clamp drain to VSS
ptap $clamp_x 1 0 -67.0
hwire metal3 -67.0 146.2 [expr {[pstrip $clamp_x 0] + 0.2}] 0.4
via via3 146.5 -67.0
vwire metal4 146.5 -67.3 -6.7 0.6
via via3 146.5 -7.0

# middle nodes to the bottom plates
via via3 20.0 184
vwire metal4 20.0 183.7 193.3 0.6
via via4 20.0 193
rect metal5 19.6 192.6 20.4 194.4
via via3 46.5 186
vwire metal4 46.5 185.7 193.3 0.6
via via4 46.5 193
rect metal5 46.1 192.6 46.9 194.4
set r3_middle [expr {([sense_x 3] + [sense_x 4]) / 2.0}]
vwire metal2 $r3_middle 180.7 190.2
via via2 $r3_middle 190
hwire metal3 190 [expr {$r3_middle - 0.2}] 54.7 0.4
via via3 54.5 190
vwire metal4 54.5 189.7 193.3 0.6
via via4 54.5 193
rect metal5 54.1 192.6 54.9 194.4

# CAT on TopMetal1 to every top plate
rect metal6 15.0 206.0 17.0 212.0
rect metal6 45.5 198.0 47.5 212.0
rect metal6 53.5 198.0 55.5 212.0
rect metal6 15.0 210.0 66.0 212.0
rect metal6 64.0 -24.6 66.0 212.0
rect metal6 30.0 -24.6 66.0 -22.6

pin CAT metal3 [expr {[sense_x 2] - 1.0}] -5.25 [sense_x 2] -4.75
pin SENSE metal3 30.0 -3.25 32.0 -2.75
pin VSS metal3 20.0 -7.25 22.0 -6.75
pin VREC metal3 112.0 -71.7 114.0 -71.3
pin VMID metal3 [expr {$kgr_x + 0.5}] -80.2 [expr {$kgr_x + 1.5}] -79.8
pin REF metal2 [expr {$ref_tap_x - 0.2}] -12.0 [expr {$ref_tap_x + 0.2}] -11.0
pin VCB metal2 [expr {$vcb_x - 0.2}] -12.0 [expr {$vcb_x + 0.2}] -11.0

gds write [lindex $argv end]
quit -noprompt
