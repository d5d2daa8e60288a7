# cw_quench layout

source [file join [file dirname [info script]] common.tcl]

# Both devices come from the kit's generator, each with a full guard ring
# that ties the substrate. The gate bars stay on Metal1 (no gate vias),
# because gate vias put Metal2 closer than 0.21 um to the strip ends.
# Metal2 covers only the fifth of each strip where its Metal3 bar lands
# (+ the lower end, - the upper end). Full-length Metal2 on the
# interleaved drains and sources coupled CAT to the middle node by 31 fF,
# which the IP load counts.
proc device_params {fingers drain_end source_end} {
    return [list w 11 l 0.45 nf $fingers m 1 guard 1 full_metal 1 \
        conn_gates 1 topc 1 botc 1 viagate 0 glc 1 grc 1 gtc 1 gbc 1 \
        viadrn ${drain_end}20 viasrc ${source_end}20]
}

# centre of strip i of a device whose ring starts at x0
proc strip {x0 i} {
    return [expr {$x0 + 0.59 + 0.83 * $i}]
}

load cw_quench -silent
snap internal

# switch: 44 um in 4 fingers of 11 um, 15 mA at VDS 1 V through the stack
box 0um 0um 0um 0um
magic::gencell sg13g2::sg13_hv_nmos xswitch {*}[device_params 4 - +]

# cascode: 220 um in 20 fingers, five times the switch so that the middle
# node stays a threshold below VDD33 while CAT falls
box 0um 0um 0um 0um
magic::gencell sg13g2::sg13_hv_nmos xcascode {*}[device_params 20 + -]
select cell xcascode
move to 5.5um -0.46um
select clear

set switch_x -0.08
set cascode_x 5.88

# switch sources to the ring through a landing outside it
foreach i {1 3} {
    set x [strip $switch_x $i]
    rect via2 [expr {$x - 0.1}] 1.55 [expr {$x + 0.1}] 1.95
}
rect metal3 -1.2 1.45 [expr {[strip $switch_x 3] + 0.2}] 2.05
rect metal1 -1.3 1.3 -0.08 2.2
rect metal2 -1.3 1.3 -0.2 2.2
rect via1 -1.25 1.5 -0.95 2.0
rect via2 -0.65 1.5 -0.35 2.0

# join the two rings
rect metal1 4.3 -0.08 6.0 0.08

# middle node: switch drains to cascode sources on Metal3 at the top
foreach i {0 2 4} {
    set x [strip $switch_x $i]
    rect via2 [expr {$x - 0.1}] 10.55 [expr {$x + 0.1}] 10.95
}
for {set i 1} {$i < 20} {incr i 2} {
    set x [strip $cascode_x $i]
    rect via2 [expr {$x - 0.1}] 10.55 [expr {$x + 0.1}] 10.95
}
rect metal3 [expr {[strip $switch_x 0] - 0.2}] 10.45 [expr {[strip $cascode_x 19] + 0.2}] 11.05

# cathode: cascode drains on Metal3 at the bottom
for {set i 0} {$i <= 20} {incr i 2} {
    set x [strip $cascode_x $i]
    rect via2 [expr {$x - 0.1}] 0.95 [expr {$x + 0.1}] 1.35
}
rect metal3 [expr {[strip $cascode_x 0] - 0.2}] 0.85 [expr {[strip $cascode_x 20] + 0.2}] 1.45

# ports
pin CAT metal3 [strip $cascode_x 8] 0.85 [strip $cascode_x 12] 1.45
pin QG metal1 0.6 11.75 3.7 11.87
pin VDD33 metal1 7.0 11.75 22.0 11.87
pin VSS metal1 -0.08 2.0 0.08 10.0

gds write [lindex $argv end]
quit -noprompt
