# cw_recharge layout

source [file join [file dirname [info script]] common.tcl]

# A generated PMOS with a ring that is its bulk; the gates are joined on
# Metal1 at both ends, without gate vias, which sit 0.20 um from the strips.
proc pmos {name x y width fingers} {
    gen $name $x $y sg13g2::sg13_hv_pmos $name w $width l 0.45 nf $fingers m 1 \
        guard 1 full_metal 1 conn_gates 1 topc 1 botc 1 viagate 0
}

# centre of drain or source strip i, ring outer width, ring height
proc strip {x i} { return [expr {$x + 1.28 + 0.83 * $i}] }
proc ring_width {fingers} { return [expr {2.56 + 0.83 * $fingers}] }

# connect strips i0, i0+2, ... of a device to a Metal3 bar at y
proc tap {x fingers first y} {
    for {set i $first} {$i <= $fingers} {incr i 2} {
        via via2 [strip $x $i] $y
    }
}

load cw_recharge -silent
snap internal

# switch: 90 um in 10 fingers; keeper: 32 um in 4 fingers; both with
# their bulk on VREC. Cascode: 100 um in 10 fingers, bulk on RM. RM floor:
# 1 um by 1 um NMOS, bulk on the substrate.
set switch_w 9
set switch_nf 10
set keeper_w 8
set keeper_nf 4
set cascode_w 10
set cascode_nf 10
set keeper_x [expr {[ring_width $switch_nf] + 3.0}]
set cascode_y [expr {$switch_w + 2.72 + 3.5}]
pmos xswitch 0 0 $switch_w $switch_nf
pmos xkeeper $keeper_x 0 $keeper_w $keeper_nf
pmos xcascode 0 $cascode_y $cascode_w $cascode_nf

# VREC: sources of switch and keeper, and both rings
set vrec_y 2.5
tap 0 $switch_nf 1 $vrec_y
tap $keeper_x $keeper_nf 1 $vrec_y
ring_tie 0.85 -1.0 $vrec_y
set keeper_right [expr {$keeper_x + [ring_width $keeper_nf] - 0.69}]
ring_tie [expr {$keeper_right - 0.16}] [expr {$keeper_right + 1.5}] $vrec_y
rect metal3 -1.5 [expr {$vrec_y - 0.25}] [expr {$keeper_right + 2.0}] [expr {$vrec_y + 0.25}]

# RM: drains of switch and keeper, cascode sources and its ring
set rm_low 8.5
tap 0 $switch_nf 0 $rm_low
tap $keeper_x $keeper_nf 0 $rm_low
set switch_right [expr {[ring_width $switch_nf] - 0.69}]
rect metal3 [strip 0 0] [expr {$rm_low - 0.25}] [strip $keeper_x $keeper_nf] [expr {$rm_low + 0.25}]
set rm_high [expr {$cascode_y + 2.5}]
tap 0 $cascode_nf 1 $rm_high
ring_tie [expr {$switch_right - 0.16}] [expr {$switch_right + 1.5}] $rm_high
rect metal3 [strip 0 1] [expr {$rm_high - 0.25}] [expr {$switch_right + 2.0}] [expr {$rm_high + 0.25}]
set rm_x [expr {$switch_right + 1.5}]
via via3 $rm_x $rm_low
via via3 $rm_x $rm_high
rect metal4 [expr {$rm_x - 0.3}] [expr {$rm_low - 0.3}] [expr {$rm_x + 0.3}] [expr {$rm_high + 0.3}]

# RM floor: a small NMOS beside the cascode in its own substrate ring,
# source on the upper RM bar, drain down to the VREC bar on Metal4
set floor_x [expr {$keeper_x + 0.14}]
set floor_y [expr {$rm_high - 1.55}]
gen xfloor $floor_x $floor_y sg13g2::sg13_hv_nmos xfloor w 1 l 1 nf 1 m 1 \
    guard 1 full_metal 1 conn_gates 1 topc 1 botc 1 viagate 0 glc 1 grc 1 gtc 1 gbc 1
set floor_source [expr {$floor_x + 0.97}]
set floor_drain [expr {$floor_x + 2.35}]
set floor_vrec_x [strip $keeper_x 2]
via via2 $floor_source $rm_high
rect metal3 [expr {$switch_right + 2.0}] [expr {$rm_high - 0.25}] [expr {$floor_source + 0.15}] [expr {$rm_high + 0.25}]
via via2 $floor_drain $rm_high
rect metal3 [expr {$floor_drain - 0.15}] [expr {$rm_high - 0.25}] [expr {$floor_vrec_x + 0.3}] [expr {$rm_high + 0.25}]
via via3 $floor_vrec_x $rm_high
via via3 $floor_vrec_x $vrec_y
vwire metal4 $floor_vrec_x [expr {$vrec_y - 0.3}] [expr {$rm_high + 0.3}] 0.6

# CAT: cascode drains
set cat_y [expr {$cascode_y + $cascode_w + 0.5}]
tap 0 $cascode_nf 0 $cat_y
rect metal3 [expr {[strip 0 0] - 0.2}] [expr {$cat_y - 0.25}] [expr {[strip 0 $cascode_nf] + 0.2}] [expr {$cat_y + 0.25}]

# substrate tie for the VSS port
rect hvpsd -3.4 -3.4 -2.0 -2.0
rect hvpsc -3.0 -3.0 -2.4 -2.4
rect metal1 -3.1 -3.1 -2.3 -2.3

# ports
pin VREC metal3 -1.5 [expr {$vrec_y - 0.25}] -0.5 [expr {$vrec_y + 0.25}]
pin CAT metal3 3.0 [expr {$cat_y - 0.25}] 5.0 [expr {$cat_y + 0.25}]
pin RG metal1 2.0 1.06 4.0 1.22
pin KG metal1 [expr {$keeper_x + 1.5}] 1.06 [expr {$keeper_x + 3.0}] 1.22
pin VMID metal1 2.0 [expr {$cascode_y + 1.06}] 4.0 [expr {$cascode_y + 1.22}]
pin VSS metal1 -3.1 -3.1 -2.3 -2.3
pin VL3 metal1 [expr {$floor_x + 1.2}] [expr {$floor_y + 2.19}] [expr {$floor_x + 2.1}] [expr {$floor_y + 2.35}]

gds write [lindex $argv end]
quit -noprompt
