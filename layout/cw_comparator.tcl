# cw_comparator layout

source [file join [file dirname [info script]] common.tcl]

# The npn13G2 cells come from the kit's library, whose GDS passes the
# kit's rules; Magic's own npn generator does not. Read-only cells keep
# their layers on output.
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load cw_comparator -silent
snap internal

# npn grid: the rings abut, columns 6.3 um and rows 6.71 um apart
proc column_x {column} { return [expr {6.3 * $column}] }
proc row_y {row} { return [expr {6.71 * $row}] }

# place an npn13G2 with its emitter at (x, y) and contact its ring
proc npn {x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell npn13G2 child 0 0
    rect psc [expr {$x - 3.05}] [expr {$y - 2.9}] [expr {$x - 2.75}] [expr {$y + 3.35}]
    rect psc [expr {$x + 2.75}] [expr {$y - 2.9}] [expr {$x + 3.05}] [expr {$y + 3.35}]
    rect psc [expr {$x - 2.4}] [expr {$y - 3.03}] [expr {$x + 2.4}] [expr {$y - 2.73}]
    rect psc [expr {$x - 2.4}] [expr {$y + 3.18}] [expr {$x + 2.4}] [expr {$y + 3.48}]
}

# tie collector, base and emitter of a dummy to its ring
proc dummy {x y} {
    npn $x $y
    rect metal1 [expr {$x - 0.15}] [expr {$y - 3.03}] [expr {$x + 0.15}] [expr {$y + 3.48}]
}

# collector or base of the npn at x to a Metal3 bar at level
proc stub {x y level} {
    if {$level > $y} {
        rect via1 [expr {$x - 0.15}] [expr {$y + 1.01}] [expr {$x + 0.15}] [expr {$y + 1.25}]
        rect metal2 [expr {$x - 0.15}] [expr {$y + 1.01}] [expr {$x + 0.15}] [expr {$level + 0.15}]
    } else {
        rect via1 [expr {$x - 0.15}] [expr {$y - 1.26}] [expr {$x + 0.15}] [expr {$y - 1.02}]
        rect metal2 [expr {$x - 0.15}] [expr {$level - 0.15}] [expr {$x + 0.15}] [expr {$y - 1.02}]
    }
    via via2 $x $level
}

# emitter of the npn at x to a Metal3 bar at level inside the row
proc emitter_tap {x level} {
    via via2 $x $level
}

# Kit MOS devices with a full guard ring, placed by their origin, the
# inner corner of the ring. The gate leaves on Metal1 across the ring
# side named by exit, which carries no contacts. Gate vias are left out,
# since their Metal2 pads come 0.20 um from the strips.
proc mos {type name ox oy width length fingers exit} {
    global device
    set device($name) [list $ox $oy $width [expr {$length + 0.38}] $fingers]
    if {$type eq "nmos"} { set margin 0.46 } else { set margin 0.77 }
    if {$exit eq "bottom"} { set sides {gbc 0 gtc 1} } else { set sides {gbc 1 gtc 0} }
    gen $name [expr {$ox - $margin}] [expr {$oy - $margin}] sg13g2::sg13_hv_$type $name \
        w $width l $length nf $fingers m 1 guard 1 full_metal 0 {*}$sides \
        conn_gates 1 topc 1 botc 1 viagate 0
}

proc strip {name i} {
    global device
    lassign $device($name) ox oy width pitch fingers
    return [expr {$ox + 0.51 + $pitch * $i}]
}

proc ring_left {name} {
    global device
    return [lindex $device($name) 0]
}

proc ring_right {name} {
    global device
    lassign $device($name) ox oy width pitch fingers
    return [expr {$ox + 1.02 + $pitch * $fingers}]
}

# strips first, first + 2, ... to a Metal3 bar at level, the bar running
# on to x when given
proc bus {name first level {x ""}} {
    global device
    set fingers [lindex $device($name) 4]
    set low [expr {[strip $name $first] - 0.15}]
    set high $low
    for {set i $first} {$i <= $fingers} {incr i 2} {
        via via2 [strip $name $i] $level
        set high [expr {[strip $name $i] + 0.15}]
    }
    if {$x ne ""} {
        set low [expr {min($low, $x - 0.15)}]
        set high [expr {max($high, $x + 0.15)}]
    }
    hwire metal3 $level $low $high 0.3
}

# gate bar on the exit side out to a Metal2 landing at (x, level)
proc gate_tab {name x level} {
    global device
    lassign $device($name) ox oy width pitch fingers
    if {$level < $oy} {
        rect metal1 [expr {$x - 0.15}] [expr {$level - 0.15}] [expr {$x + 0.15}] [expr {$oy + 0.45}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$oy + $width + 0.73}] [expr {$x + 0.15}] [expr {$level + 0.15}]
    }
    via via1 $x $level 0.4
}

# diode: drain strip i to the gate bar above it
proc diode {name i} {
    global device
    lassign $device($name) ox oy width pitch fingers
    set x [strip $name $i]
    rect metal1 [expr {$x - 0.15}] [expr {$oy + $width + 0.5}] [expr {$x + 0.15}] [expr {$oy + $width + 0.89}]
}

proc stack {x y layers} {
    foreach layer $layers { via $layer $x $y 0.4 }
}

# ring_tie with its Metal3 landing squared off for a bar at y
proc tie {xring xout y} {
    ring_tie $xring $xout $y
    rect metal3 [expr {$xout - 0.15}] [expr {$y - 0.15}] [expr {$xout + 0.35}] [expr {$y + 0.35}]
}

# Rows from the bottom: dummies, the pair in four rows, dummies,
# followers, clamps. Columns 0 and 9 are dummies. In the pair rows A is
# the sense side and B the ref side, in common centroid; every row is
# the mirror of its neighbour with the sides exchanged. Followers and
# clamps take one half each, which halves the Metal3 on the load nodes.
set pattern(1) {A B B A B A A B}
set pattern(2) {B A A B A B B A}
set pattern(3) $pattern(1)
set pattern(4) $pattern(2)
set pattern(6) {A A A A B B B B}
set pattern(7) $pattern(6)
for {set row 0} {$row < 8} {incr row} {
    for {set column 0} {$column < 10} {incr column} {
        set x [column_x $column]
        set y [row_y $row]
        if {$row == 0 || $row == 5 || $column == 0 || $column == 9} {
            dummy $x $y
        } else {
            npn $x $y
        }
    }
}

# join the ring contacts of the grid on Metal1 along every ring
set grid_bottom -3.03
set grid_top [expr {[row_y 7] + 3.48}]
set grid_left -3.05
set grid_right [expr {[column_x 9] + 3.05}]
for {set column 0} {$column <= 8} {incr column} {
    set x [expr {[column_x $column] + 3.15}]
    rect metal1 [expr {$x - 0.4}] $grid_bottom [expr {$x + 0.4}] $grid_top
}
for {set row 0} {$row <= 6} {incr row} {
    set y [expr {[row_y $row] + 3.58}]
    rect metal1 $grid_left [expr {$y - 0.4}] $grid_right [expr {$y + 0.4}]
}
rect metal1 $grid_left $grid_bottom [expr {$grid_left + 0.3}] $grid_top
rect metal1 [expr {$grid_right - 0.3}] $grid_bottom $grid_right $grid_top
rect metal1 $grid_left $grid_bottom $grid_right [expr {$grid_bottom + 0.3}]
rect metal1 $grid_left [expr {$grid_top - 0.3}] $grid_right $grid_top

# Metal4 spines over the dummy columns, sense nets on the left and ref
# nets on the right, outermost first
set spine(load_sense) -2.4
set spine(collector_sense) -1.2
set spine(follow_sense) 0.0
set spine(SENSE) 1.2
set spine(emitter_left) 2.4
foreach {name mirror} {load_sense load_ref collector_sense collector_ref follow_sense follow_ref SENSE REF emitter_left emitter_right} {
    set spine($mirror) [expr {[column_x 9] - $spine($name)}]
}

# pair rows: collectors above, bases below, the A side on the nearer bar
# in rows 1 and 3 and on the farther bar in rows 2 and 4
set right_end [expr {[column_x 8] + 0.2}]
set left_end [expr {[column_x 1] - 0.2}]
foreach row {1 2 3 4} {
    set y [row_y $row]
    if {$row % 2} { set near A } else { set near B }
    foreach side {A B} {
        set offset [expr {$side eq $near ? 2.05 : 2.85}]
        for {set column 1} {$column <= 8} {incr column} {
            if {[lindex $pattern($row) [expr {$column - 1}]] ne $side} continue
            stub [column_x $column] $y [expr {$y + $offset}]
            stub [column_x $column] $y [expr {$y - $offset}]
        }
        if {$side eq "A"} {
            hwire metal3 [expr {$y + $offset}] [expr {$spine(collector_sense) - 0.2}] $right_end 0.4
            hwire metal3 [expr {$y - $offset}] [expr {$spine(SENSE) - 0.2}] $right_end 0.4
            via via3 $spine(collector_sense) [expr {$y + $offset}]
            via via3 $spine(SENSE) [expr {$y - $offset}]
        } else {
            hwire metal3 [expr {$y + $offset}] $left_end [expr {$spine(collector_ref) + 0.2}] 0.4
            hwire metal3 [expr {$y - $offset}] $left_end [expr {$spine(REF) + 0.2}] 0.4
            via via3 $spine(collector_ref) [expr {$y + $offset}]
            via via3 $spine(REF) [expr {$y - $offset}]
        }
    }

    # emitters on a Metal2 bar along the row, out to both emitter spines
    hwire metal2 $y [expr {[column_x 1] - 2.3}] [expr {[column_x 8] + 2.3}] 0.6
    via via2 [expr {[column_x 1] - 2.0}] $y
    via via2 [expr {[column_x 8] + 2.0}] $y
    hwire metal3 $y [expr {$spine(emitter_left) - 0.2}] [expr {[column_x 1] - 1.85}] 0.4
    hwire metal3 $y [expr {[column_x 8] + 1.85}] [expr {$spine(emitter_right) + 0.2}] 0.4
    via via3 $spine(emitter_left) $y
    via via3 $spine(emitter_right) $y
}

# followers: common collector above, bases on the loads below, emitters
# inside the row
set y [row_y 6]
set half_right [expr {[column_x 4] + 0.2}]
set half_left [expr {[column_x 5] - 0.2}]
for {set column 1} {$column <= 8} {incr column} {
    set x [column_x $column]
    stub $x $y [expr {$y + 2.05}]
    stub $x $y [expr {$y - 2.05}]
    emitter_tap $x [expr {$y + 0.4}]
}
hwire metal3 [expr {$y + 2.05}] $left_end $right_end 0.4
hwire metal3 [expr {$y - 2.05}] [expr {$spine(load_sense) - 0.2}] $half_right 0.4
hwire metal3 [expr {$y - 2.05}] $half_left [expr {$spine(load_ref) + 0.2}] 0.4
hwire metal3 [expr {$y + 0.4}] [expr {$spine(follow_sense) - 0.2}] $half_right 0.3
hwire metal3 [expr {$y + 0.4}] $half_left [expr {$spine(follow_ref) + 0.2}] 0.3
foreach name {load_sense load_ref} { via via3 $spine($name) [expr {$y - 2.05}] }
foreach name {follow_sense follow_ref} { via via3 $spine($name) [expr {$y + 0.4}] }

# clamps: collector and base on VDD33 above, emitters on the loads
# inside the row
set y [row_y 7]
for {set column 1} {$column <= 8} {incr column} {
    set x [column_x $column]
    rect metal1 [expr {$x + 0.6}] [expr {$y - 1.26}] [expr {$x + 0.9}] [expr {$y + 1.25}]
    stub $x $y [expr {$y + 2.05}]
    emitter_tap $x [expr {$y + 0.4}]
}
hwire metal3 [expr {$y + 2.05}] $left_end $right_end 0.4
hwire metal3 [expr {$y + 0.4}] [expr {$spine(load_sense) - 0.2}] $half_right 0.3
hwire metal3 [expr {$y + 0.4}] $half_left [expr {$spine(load_ref) + 0.2}] 0.3
foreach name {load_sense load_ref} { via via3 $spine($name) [expr {$y + 0.4}] }


# Cascodes (80 um in 8 fingers) left and right of the grid, sources on
# the collectors at the height of row 2, drains on the loads at row 3
set y_collector [row_y 2]
set y_load [row_y 3]
mos nmos xm2 -13.14 11.5 10 0.45 8 bottom
mos nmos xm3 62.18 11.5 10 0.45 8 bottom
bus xm2 1 $y_collector $spine(collector_sense)
bus xm2 0 $y_load $spine(load_sense)
bus xm3 1 $y_collector $spine(collector_ref)
bus xm3 0 $y_load $spine(load_ref)
foreach name {collector_sense collector_ref} { via via3 $spine($name) $y_collector }
via via3 $spine(collector_ref) [expr {[row_y 1] + 2.05}]
foreach name {load_sense load_ref} { via via3 $spine($name) $y_load }

# bleeds (3 um in 1 um fingers) below the cascodes; the ref one is the
# mirror image, so its drains are the even strips
set y_bleed [expr {[row_y 1] + 2.05}]
mos nmos xm4 -10.64 7.35 1 1 3 bottom
mos nmos xm5 62.18 7.35 1 1 3 bottom
bus xm4 1 $y_bleed $spine(collector_sense)
bus xm5 0 $y_bleed $spine(collector_ref)
bus xm4 0 8.12 -12.3
bus xm5 1 8.12 69.0
tie [ring_left xm4] -12.3 8.12
tie [ring_right xm5] 69.0 8.12

# bleed rings to the grid's VSS mesh
hwire metal1 8.12 [ring_right xm4] $grid_left 0.4
hwire metal1 8.12 [ring_left xm5] $grid_right 0.4

# bleed gates to the NBIAS lines
set y_nbias 5.6
foreach {name line} {xm4 3.7 xm5 53.0} {
    set x [expr {([strip $name 0] + [strip $name 3]) / 2.0}]
    gate_tab $name $x $y_nbias
    via via2 $x $y_nbias
    hwire metal3 $y_nbias $x $line 0.4
    via via3 $line $y_nbias
}

# loads (rppd 2 x 7.2 um) above the cascodes: lower head on the load
# spine, upper head on VDD33
set y_vdd [expr {[row_y 7] + 2.05}]
proc rppd {name ox oy width length} {
    gen $name [expr {$ox - 0.46}] [expr {$oy - 0.46}] sg13g2::rppd $name w $width l $length m 1 nx 1 bar 0 guard 1 snake 0
}
rppd xr1 -11.04 23.96 2 7.2
rppd xr2 64.62 23.96 2 7.2
foreach {x level mirror} [list -9.48 [expr {$spine(load_sense) + 0.2}] 1 66.18 [expr {$spine(load_ref) - 0.2}] -1] {
    set tap [expr {$x + 0.48 * $mirror}]
    via via2 $tap 24.71
    hwire metal3 24.71 $tap $level 0.3
    via via3 [expr {$level - 0.2 * $mirror}] 24.71
    vwire metal2 $x 32.3 [expr {$y_vdd + 0.15}] 0.3
    via via2 $x $y_vdd
}

# cascode gates on vcb_internal, a Metal5 line below the grid's top half
set y_vcb 10.6
foreach name {xm2 xm3} {
    set x [expr {([strip $name 0] + [strip $name 8]) / 2.0}]
    gate_tab $name $x $y_vcb
    stack $x $y_vcb {via2 via3 via4}
}
hwire metal5 $y_vcb -10.15 66.16 0.4

# vcb_internal: pass PMOS from VCB and sleep NMOS to VSS, both gated by PD33
mos pmos xm19 -12.73 -2.23 4 0.45 1 top
mos nmos xm20 -8.54 -0.54 1 0.45 1 top
set y_internal 0.87
via via2 [strip xm19 1] $y_internal
via via2 [strip xm20 1] $y_internal
hwire metal3 $y_internal [expr {[strip xm19 1] - 0.15}] [expr {[strip xm20 1] + 0.15}] 0.3
via via3 -10.0 $y_internal
vwire metal4 -10.0 [expr {$y_internal - 0.15}] [expr {$y_vcb + 0.15}] 0.3
via via4 -10.0 $y_vcb
via via2 [strip xm19 0] 1.9 0.4
bus xm20 0 0.23 -5.0
tie [ring_right xm20] -5.0 0.23
hwire metal1 0.23 -5.0 $grid_left 0.6

# PD33 from a Metal4 line at the left edge
set x_pd33 -14.5
set y_pd33 4.3
foreach name {xm19 xm20} {
    set x [expr {([strip $name 0] + [strip $name 1]) / 2.0}]
    gate_tab $name $x $y_pd33
    via via2 $x $y_pd33
}
hwire metal3 $y_pd33 $x_pd33 [expr {[strip xm20 0] + 0.6}] 0.4
via via3 $x_pd33 $y_pd33

# Current sources on NBIAS (1 um fingers, 1 um long) in a band below
# the grid: follower sinks outside, the two tail halves inside, then the
# restore tail. Sources on even strips, drains on odd strips.
set band {xm6 -7.0 40 xtail1 -11.0 40 xtail2 -15.0 40 xm7 -19.0 40 xm10 -23.0 34}
foreach {name oy fingers} $band {
    set ox [expr {28.35 - (1.02 + 1.38 * $fingers) / 2.0}]
    mos nmos $name $ox $oy 1 1 $fingers bottom
    bus $name 0 [expr {$oy + 0.77}]
    set left [ring_left $name]
    set right [ring_right $name]
    tie $left [expr {$left - 1.66}] [expr {$oy + 0.77}]
    tie $right [expr {$right + 1.66}] [expr {$oy + 0.77}]
    hwire metal3 [expr {$oy + 0.77}] [expr {$left - 1.66}] [expr {$right + 1.66}] 0.3

    # gate to both NBIAS lines
    set y [expr {$oy - 0.75}]
    foreach {line inner} [list 3.7 [expr {[strip $name 0] + 0.3}] 53.0 [expr {[strip $name $fingers] - 0.3}]] {
        set x [expr {$line > 28.35 ? min($line, $inner) : max($line, $inner)}]
        gate_tab $name $x $y
        hwire metal1 $y [expr {min($x, $line) - 0.15}] [expr {max($x, $line) + 0.15}] 0.3
        stack $line $y {via1 via2 via3}
    }
}
# band sources to the grid's VSS mesh on Metal2 at both ends
foreach {outer inner} {-1.42 2.72 58.12 53.98} {
    vwire metal2 $outer -22.53 [expr {$grid_bottom + 0.15}] 0.6
    hwire metal2 -22.23 $outer $inner 0.6
    via via1 $outer [expr {$grid_bottom + 0.15}]
}

bus xm6 1 -5.59 $spine(follow_sense)
bus xtail1 1 -9.59
bus xtail2 1 -13.59
bus xm7 1 -17.59 $spine(follow_ref)
bus xm10 1 -21.59
foreach x [list $spine(follow_sense) $spine(emitter_left) $spine(emitter_right)] {
    via via3 $x [expr {$x == $spine(follow_sense) ? -5.59 : -9.59}]
}
via via3 $spine(emitter_left) -13.59
via via3 $spine(emitter_right) -13.59
via via3 $spine(follow_ref) -17.59
vwire metal4 3.7 -31.1 [expr {$y_nbias + 0.15}] 0.6
vwire metal4 53.0 -23.9 [expr {$y_nbias + 0.15}] 0.6

# Second part of the restore tail (14 fingers) below the band, left of
# the restore pair. Its ring is tied on the left only, onto the band's
# VSS rail, because the pair leaves no room on the right.
set oy_tail -30.0
mos nmos xm10b 0.24 $oy_tail 1 1 14 bottom
bus xm10b 0 [expr {$oy_tail + 0.77}] -1.42
tie [ring_left xm10b] -1.42 [expr {$oy_tail + 0.77}]
vwire metal2 -1.42 [expr {$oy_tail + 0.47}] -22.53 0.6
bus xm10b 1 [expr {$oy_tail + 1.41}] 28.35
via via3 28.35 [expr {$oy_tail + 1.41}]
gate_tab xm10b 3.7 [expr {$oy_tail - 0.75}]
stack 3.7 [expr {$oy_tail - 0.75}] {via1 via2 via3}

# Restore stage: the pair over the restore tail, PMOS mirrors below it,
# the output stage to the right
set oy_n -36.5
set oy_p -45.65
mos nmos xm8 22.36 $oy_n 10 0.45 4 top
mos nmos xm9 30.0 $oy_n 10 0.45 4 top
mos nmos xm13 37.5 $oy_n 5 0.45 1 top
mos nmos xm14 42.0 $oy_n 5 0.45 4 top
mos nmos xm18 49.0 $oy_n 1 0.45 1 top
mos pmos xm11 23.5 $oy_p 5 0.45 1 top
mos pmos xm15 31.35 $oy_p 5 0.45 1 top
mos pmos xm12 37.5 $oy_p 5 0.45 1 top
mos pmos xm16 42.0 $oy_p 5 0.45 4 top
mos pmos xm17 49.0 $oy_p 2 0.45 1 top

# follower outputs to the pair gates
set y_follow -24.6
foreach {name spine_x} [list xm8 $spine(follow_sense) xm9 $spine(follow_ref)] {
    set x [strip $name 2]
    gate_tab $name $x $y_follow
    via via2 $x $y_follow
    hwire metal3 $y_follow $spine_x $x 0.4
    via via3 $spine_x $y_follow
}
vwire metal4 $spine(follow_sense) [expr {$y_follow - 0.2}] [expr {[row_y 6] + 0.55}] 0.6
vwire metal4 $spine(follow_ref) [expr {$y_follow - 0.2}] [expr {[row_y 6] + 0.55}] 0.6

# restore_tail: pair sources to the restore tail drain
set y_tail -35.3
bus xm8 0 $y_tail
bus xm9 0 $y_tail
hwire metal3 $y_tail [strip xm8 0] [strip xm9 4] 0.4
via via3 28.35 $y_tail
via via3 28.35 -21.59
vwire metal4 28.35 [expr {$y_tail - 0.15}] -21.44 0.6

# mirror_pull and mirror_push: pair drains down to the PMOS diodes and
# across to the gates of the output PMOS
set y_mirror -33.0
set y_pull -38.2
set y_push -37.6
bus xm8 1 $y_mirror 21.5
bus xm9 1 $y_mirror 35.2
foreach {x level} [list 21.5 $y_pull 35.2 $y_push] {
    via via3 $x $y_mirror
    via via3 $x $level
    vwire metal4 $x [expr {$level - 0.15}] [expr {$y_mirror + 0.15}] 0.3
}
diode xm11 1
diode xm15 0
gate_tab xm11 [expr {([strip xm11 0] + [strip xm11 1]) / 2.0}] $y_pull
via via2 [expr {([strip xm11 0] + [strip xm11 1]) / 2.0}] $y_pull
gate_tab xm15 [expr {([strip xm15 0] + [strip xm15 1]) / 2.0}] $y_push
via via2 [expr {([strip xm15 0] + [strip xm15 1]) / 2.0}] $y_push

# output PMOS gates: xm12 jogs left to keep clear of its drain riser
set x [expr {([strip xm12 0] + [strip xm12 1]) / 2.0}]
rect metal1 [expr {$x - 0.15}] [expr {$oy_p + 5.73}] [expr {$x + 0.15}] [expr {$oy_p + 6.5}]
hwire metal1 [expr {$oy_p + 6.35}] 37.45 [expr {$x + 0.15}] 0.3
vwire metal1 37.6 [expr {$oy_p + 6.2}] [expr {$y_pull + 0.15}] 0.3
stack 37.6 $y_pull {via1 via2}
gate_tab xm16 [strip xm16 2] $y_push
via via2 [strip xm16 2] $y_push
hwire metal3 $y_pull 21.35 37.75 0.3
hwire metal3 $y_push [expr {([strip xm15 0] + [strip xm15 1]) / 2.0}] [expr {[strip xm16 2] + 0.15}] 0.3

# pull_gate: xm12 drain riser into the xm13 diode, xm14 gate, xm18 drain
set y_gate -29.5
vwire metal2 [strip xm12 1] [expr {$oy_p + 5.5}] [expr {$oy_n + 0.8}] 0.2
diode xm13 1
foreach name {xm13 xm14} {
    set x [expr {$name eq "xm13" ? ([strip xm13 0] + [strip xm13 1]) / 2.0 : [strip xm14 2]}]
    gate_tab $name $x $y_gate
    via via2 $x $y_gate
}
vwire metal2 [strip xm18 1] [expr {$oy_n + 1.5}] [expr {$y_gate + 0.15}] 0.2
via via2 [strip xm18 1] $y_gate
hwire metal3 $y_gate [expr {([strip xm13 0] + [strip xm13 1]) / 2.0 - 0.15}] [expr {[strip xm18 1] + 0.15}] 0.3

# DETB: output drains, a Metal4 riser between the rows
set x_detb 47.2
set y_detb_n [expr {$oy_n + 2.05}]
set y_detb_p [expr {$oy_p + 2.25}]
bus xm14 1 $y_detb_n $x_detb
bus xm16 1 $y_detb_p $x_detb
bus xm17 1 $y_detb_p $x_detb
via via3 $x_detb $y_detb_n
via via3 $x_detb $y_detb_p
vwire metal4 $x_detb [expr {$y_detb_p - 0.15}] [expr {$y_detb_n + 0.15}] 0.6

# VSS: output NMOS sources to the xm18 ring, rings joined on Metal1
set y_vss [expr {$oy_n + 0.77}]
foreach name {xm13 xm14 xm18} { bus $name 0 $y_vss }
tie [ring_right xm18] 52.5 $y_vss
vwire metal2 53.98 [expr {$y_vss - 0.3}] -22.23 0.6
hwire metal2 $y_vss 52.5 54.28 0.6
hwire metal3 $y_vss [expr {[strip xm13 0] - 0.15}] 52.5 0.3
hwire metal1 $oy_n [ring_left xm8] [ring_right xm18] 0.16

# PD33 to xm18, PD33B to xm17
set x [expr {([strip xm18 0] + [strip xm18 1]) / 2.0}]
rect metal1 [expr {$x - 0.15}] [expr {$oy_n + 1.73}] [expr {$x + 0.15}] -33.45
hwire metal1 -33.6 [expr {$x - 0.15}] 52.2 0.3
stack 52.0 -33.6 {via1 via2 via3}
set y_pd33_low -47.0
via via3 52.0 $y_pd33_low
vwire metal4 52.0 [expr {$y_pd33_low - 0.2}] -33.45 0.6
hwire metal3 $y_pd33_low $x_pd33 52.2 0.4
via via3 $x_pd33 $y_pd33_low
vwire metal4 $x_pd33 [expr {$y_pd33_low - 0.2}] [expr {$y_pd33 + 0.2}] 0.6
set x_pd33b [expr {([strip xm17 0] + [strip xm17 1]) / 2.0}]
gate_tab xm17 $x_pd33b -41.2
via via2 $x_pd33b -41.2 0.4

# VDD33: PMOS sources and rings on a Metal3 bar, Metal4 rails at both
# edges up to the clamp bar
set y_vdd_low [expr {$oy_p + 0.77}]
foreach name {xm11 xm12 xm17} { bus $name 0 $y_vdd_low }
bus xm15 1 $y_vdd_low
bus xm16 0 $y_vdd_low
tie [ring_left xm11] 21.84 $y_vdd_low
tie [ring_right xm15] 34.86 $y_vdd_low
tie [ring_right xm12] 41.0 $y_vdd_low
tie [ring_right xm16] 47.7 $y_vdd_low
tie [ring_right xm17] 52.5 $y_vdd_low
hwire metal3 $y_vdd_low -16.5 73.2 0.4
hwire metal3 $y_vdd -16.5 73.2 0.4
foreach x {-16.0 72.7} {
    vwire metal4 $x [expr {$y_vdd_low - 0.5}] [expr {$y_vdd + 0.5}] 1.0
    via via3 $x $y_vdd_low 0.7
    via via3 $x $y_vdd 0.7
}
tie [ring_left xm19] -14.0 -1.0
hwire metal3 -1.0 -16.3 -14.0 0.3
via via3 -16.0 -1.0

# Follower collector: rppd 4 x 5.4 um from VDD33, cap_cmim 10 x 10 um to VSS
rppd xr3 20.46 51.46 4 5.4
gen xc7 30.0 50.0 sg13g2::cap_cmim xc7 w 10 l 10
vwire metal2 23.0 [expr {$y_vdd - 0.15}] 52.3 0.3
via via2 23.0 $y_vdd
set y_top 58.09
via via2 24.7 $y_top
hwire metal3 $y_top 24.55 28.5 0.3
stack 28.35 $y_top {via3 via4}
via via3 28.35 [expr {[row_y 6] + 2.05}]
vwire metal4 28.35 [expr {[row_y 6] + 1.9}] [expr {$y_top + 0.15}] 0.6
rect metal5 27.6 57.35 29.1 58.85
via via5 28.35 $y_top 0.9
rect metal6 27.5 57.2 31.5 59.0
stack 33.0 50.3 {via1 via2 via3 via4}

# remaining spines
vwire metal4 $spine(load_sense) [expr {$y_load - 0.15}] [expr {[row_y 7] + 0.55}] 0.6
vwire metal4 $spine(load_ref) [expr {$y_load - 0.15}] [expr {[row_y 7] + 0.55}] 0.6
vwire metal4 $spine(collector_sense) [expr {$y_bleed - 0.2}] [expr {[row_y 4] + 3.0}] 0.6
vwire metal4 $spine(collector_ref) [expr {$y_bleed - 0.2}] [expr {[row_y 4] + 3.0}] 0.6
vwire metal4 $spine(SENSE) -4.5 [expr {[row_y 4] - 1.9}] 0.6
vwire metal4 $spine(REF) -4.5 [expr {[row_y 4] - 1.9}] 0.6
vwire metal4 $spine(emitter_left) -13.8 [expr {[row_y 4] + 0.2}] 0.6
vwire metal4 $spine(emitter_right) -13.8 [expr {[row_y 4] + 0.2}] 0.6

# ports
pin SENSE metal4 [expr {$spine(SENSE) - 0.3}] -4.5 [expr {$spine(SENSE) + 0.3}] -3.5
pin REF metal4 [expr {$spine(REF) - 0.3}] -4.5 [expr {$spine(REF) + 0.3}] -3.5
pin NBIAS metal4 3.4 -2.0 4.0 -1.0
pin VCB metal3 [expr {[strip xm19 0] - 0.2}] 1.7 [expr {[strip xm19 0] + 0.2}] 2.1
pin PD33 metal4 -14.8 -20.0 -14.2 -18.0
pin PD33B metal3 [expr {$x_pd33b - 0.15}] -41.35 [expr {$x_pd33b + 0.15}] -41.05
pin DETB metal4 [expr {$x_detb - 0.3}] -41.0 [expr {$x_detb + 0.3}] -39.0
pin VDD33 metal3 -14.0 [expr {$y_vdd - 0.2}] -12.0 [expr {$y_vdd + 0.2}]
pin VSS metal1 -3.05 -2.0 -2.75 -1.0
rect metal3 -14.6 -6.3 -13.4 -5.7
pin PBIAS metal3 -14.6 -6.3 -13.4 -5.7

gds write [lindex $argv end]
quit -noprompt
