# Drawing helpers shared by the layout scripts

# place a generated kit device with its lower left corner at (x, y)
proc gen {name x y args} {
    box 0um 0um 0um 0um
    magic::gencell {*}$args
    select cell $name
    move to ${x}um ${y}um
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# vertical wire of the given width centred on x
proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# horizontal wire of the given width centred on y
proc hwire {layer y x1 x2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# contact centred on (x, y)
proc via {layer x y {size 0.3}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ring side at xring to a Metal3 bar at y through a landing at xout
proc ring_tie {xring xout y} {
    rect metal1 [expr {min($xring, $xout - 0.5)}] [expr {$y - 0.5}] [expr {max($xring, $xout + 0.5)}] [expr {$y + 0.5}]
    rect metal2 [expr {$xout - 0.5}] [expr {$y - 0.5}] [expr {$xout + 0.5}] [expr {$y + 0.5}]
    via via1 [expr {$xout - 0.2}] [expr {$y - 0.2}]
    via via2 [expr {$xout + 0.2}] [expr {$y + 0.2}]
}
