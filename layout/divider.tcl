drc off
snap internal
cellname rename (UNNAMED) wacrail_div
load wacrail_div

source [file join [file dirname [info script]] draw.tcl]

# via stack, metal1 to metal3
proc stack {x y} {
    via 1 $x $y
    via 2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# resistor row, strips across
set nx 10
set l 81
set pitch 1.17
proc row {x y} {
    global nx l
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 rdiv l $l nx $nx viagb 100 viagt 100
    select cell rdiv
    clockwise
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2)*0.0025}]
    set dy [expr {$y - ($y1 + $y2)*0.0025}]
    move [expr {$dx < 0 ? "w" : "e"}] [format %.3fum [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [format %.3fum [expr {abs($dy)}]]
    select clear
}

# cell outline
# the cell ends at the row's p+ implant, 43.355 um from its centre along the strips and
# 6.385 um across. Magic's well reaches 0.055 um further but is not written to GDS
set width 86.71
set height 12.77
set xc [expr {$width/2.0}]
set yc [expr {$height/2.0}]
row $xc $yc

# strip contacts and ring
proc strip_point {i side} {
    global nx l pitch xc yc
    list [expr {$xc + $side*($l/2.0 + 1.0)}] [expr {$yc - ($i - ($nx - 1)/2.0)*$pitch}]
}
proc strip_y {i} {lindex [strip_point $i 1] 1}
proc res_ring {side} {
    global l xc
    expr {$xc + $side*($l/2.0 + 2.645)}
}

# strip end to ring
proc tie {i side} {
    lassign [strip_point $i $side] x y
    set r [res_ring $side]
    rect m1 [expr {min($x,$r)}] [expr {$y - 0.125}] [expr {max($x,$r)}] [expr {$y + 0.125}]
}

# m1 link of strips i and j
proc link {i j side} {
    lassign [strip_point $i $side] x y1
    lassign [strip_point $j $side] x y2
    rect m1 [expr {$x - 0.5}] [expr {min($y1,$y2) - 0.125}] [expr {$x + 0.5}] [expr {max($y1,$y2) + 0.125}]
}

# metal2 jumper over a strip
# the upper leg's jumpers take the outer column of an end contact and the lower leg's the
# inner one, so that jumpers with overlapping spans stay apart
proc jumper {i side column} {
    lassign [strip_point $i $side] x
    set x [expr {$x + $side*($column eq "outer" ? 0.6 : -0.6)}]
    set y1 [strip_y $i]
    set y2 [strip_y [expr {$i + 2}]]
    via 1 $x $y1
    via 1 $x $y2
    vwire m2 $x $y1 $y2 0.3
}

# dummies tied to the ring
foreach i {0 9} {
    tie $i 1
    tie $i -1
}

# legs, ABABABAB from the top
# the upper leg runs on odd strips from vout at strip 1 to fb at strip 7, and the lower leg
# on even strips from fb at strip 8 to vss at strip 2
jumper 1 1 outer
jumper 3 -1 outer
jumper 5 1 outer
jumper 6 1 inner
jumper 4 -1 inner
jumper 2 1 inner
link 7 8 -1
tie 2 -1

# ports: vout and fb on metal3 at the left edge, vss on a metal3 bar down the right edge
# over the ring
set xvout [expr {[lindex [strip_point 1 -1] 0] - 0.6}]
set yvout [strip_y 1]
stack $xvout $yvout
rect m3 0 [expr {$yvout - 0.2}] [expr {$xvout + 0.25}] [expr {$yvout + 0.2}]
set xfb [lindex [strip_point 7 -1] 0]
set yfb [expr {([strip_y 7] + [strip_y 8])/2.0}]
stack $xfb $yfb
rect m3 0 [expr {$yfb - 0.25}] [expr {$xfb + 0.25}] [expr {$yfb + 0.25}]
set xvss [res_ring 1]
foreach i {0 2 4 5 7 9} {
    via 1 $xvss [strip_y $i]
    via 2 $xvss [strip_y $i]
}
set ybar1 [expr {[strip_y 9] - 0.25}]
set ybar2 [expr {[strip_y 0] + 0.25}]
rect m3 [expr {$width - 1.0}] $ybar1 $width $ybar2

# port labels
proc port_rect {name class use layer x1 y1 x2 y2 index} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    select area label
    port make $index
    port class $class
    port use $use
    select clear
}
port_rect vout input analog metal3 0 [expr {$yvout - 0.2}] 1.0 [expr {$yvout + 0.2}] 1
port_rect fb output analog metal3 0 [expr {$yfb - 0.25}] 1.0 [expr {$yfb + 0.25}] 2
port_rect vss inout ground metal3 [expr {$width - 1.0}] $ybar1 $width $ybar2 3

select top cell
save wacrail_div
gds write wacrail_div
quit -noprompt
