# all coordinates in microns

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.4}} {
    set h [expr {$w/2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
    set h [expr {$w/2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# centred kit via
# upright puts a via1's metal1 margin above and below it instead of at its sides, so that
# vias on neighbouring columns 0.44 um apart keep the metal1 spacing
proc via {level x y {upright 0}} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $level]
    box [format %.3fum [expr {$x - $h}]] [format %.3fum [expr {$y - $h}]] \
        [format %.3fum [expr {$x + $h}]] [format %.3fum [expr {$y + $h}]]
    if {$upright} {
        paint via1
        rect m1 [expr {$x - $h}] [expr {$y - $h - 0.05}] [expr {$x + $h}] [expr {$y + $h + 0.05}]
        rect m2 [expr {$x - $h}] [expr {$y - $h - 0.05}] [expr {$x + $h}] [expr {$y + $h + 0.05}]
    } else {
        sky130::via${level}_draw
    }
}
