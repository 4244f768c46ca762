drc off
snap internal
cellname rename (UNNAMED) wacrail_pass
load wacrail_pass

# size, current in ma
set fingers 60
set per_row 30
set current 10
set finger_width 10

# electromigration at 125 c
# 0.65 ma/um on metal1 and metal2 and 1.5 ma/um on metal3 and metal4, from the estimated
# table of open_pdks. the kit's tech lef gives limits at 90 c only, and those derated to
# 125 c by Black's law (n = 2) are looser. at 10 ma the port bars need 6.7 um (11.5 um
# drawn), each net's metal3 stripes 3.3 um where half the current crosses between the rows
# (5.9 um drawn), the metal2 straps 0.3 um for the 0.2 ma they carry between stripes
# (0.95 um drawn) and the finger columns 0.15 um for under 0.1 ma (0.23 um drawn)
set metal3_limit 1.5

# 5 nm grid
proc grid {v} {expr {round($v*200.0)/200.0}}

source [file join [file dirname [info script]] draw.tcl]

# row of fingers, no guard ring
proc row {name x y} {
    global per_row finger_width
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $finger_width l 0.15 nf $per_row guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2)*0.0025}]
    set dy [expr {$y - ($y1 + $y2)*0.0025}]
    move [expr {$dx < 0 ? "w" : "e"}] [format %.3fum [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [format %.3fum [expr {abs($dy)}]]
    select clear
}

# floorplan
# the ring sits where the kit's guard ring would, and rows are 1.2 um apart so that the gate
# contacts of neighbouring rows keep the poly spacing
set rows [expr {$fingers/$per_row}]
set row_gap 1.2
set margin_x 0.69
set margin_y 1.095
set width [grid [expr {2*$margin_x + 0.48*$per_row + 0.29}]]
set height [grid [expr {2*$margin_y + $rows*$finger_width + ($rows - 1)*$row_gap}]]
set middle [grid [expr {$height/2.0}]]
proc column {k} {global margin_x; expr {$margin_x + 0.145 + 0.48*$k}}
proc diffusion {r} {global margin_y finger_width row_gap; expr {$margin_y + $r*($finger_width + $row_gap)}}

for {set r 0} {$r < $rows} {incr r} {
    row row$r [expr {$width/2.0}] [expr {[diffusion $r] + $finger_width/2.0}]
}

# n-well and its tap ring
rect nwell 0 0 $width $height
set ring_inset 0.265
set ring_top [expr {$height - $ring_inset}]
set ring_right [expr {$width - $ring_inset}]
foreach {x1 y1 x2 y2} [list 0.18 0.18 [expr {$width - 0.18}] 0.35 \
        0.18 [expr {$height - 0.35}] [expr {$width - 0.18}] [expr {$height - 0.18}] \
        0.18 0.18 0.35 [expr {$height - 0.18}] \
        [expr {$width - 0.35}] 0.18 [expr {$width - 0.18}] [expr {$height - 0.18}]] {
    rect nsd $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
}
foreach y [list $ring_inset $ring_top] {
    rect nsc 0.5 [expr {$y - 0.085}] [expr {$width - 0.5}] [expr {$y + 0.085}]
}
foreach x [list $ring_inset $ring_right] {
    rect nsc [expr {$x - 0.085}] 0.5 [expr {$x + 0.085}] [expr {$height - 0.5}]
}

# gate bars and rails
set rail_left 0.28
set rail_right [expr {$width - 0.28}]
set y_bottom [expr {[diffusion 0] - 0.32}]
set y_top [expr {[diffusion [expr {$rows - 1}]] + $finger_width + 0.32}]
rect m1 $rail_left [expr {$y_bottom - 0.115}] $rail_right [expr {$y_bottom + 0.115}]
rect m1 $rail_left [expr {$y_top - 0.115}] $rail_right [expr {$y_top + 0.115}]
for {set r 1} {$r < $rows} {incr r} {
    rect m1 $rail_left [expr {[diffusion [expr {$r - 1}]] + $finger_width + 0.205}] $rail_right [expr {[diffusion $r] - 0.205}]
}
rect m1 $rail_left [expr {$y_bottom - 0.115}] [expr {$rail_left + 0.26}] [expr {$y_top + 0.115}]
rect m1 [expr {$rail_right - 0.26}] [expr {$y_bottom - 0.115}] $rail_right [expr {$y_top + 0.115}]

# metal2 straps, vout and vin in turn
set straps 8
set strap_pitch [expr {double($finger_width)/$straps}]
set left [grid [expr {[column 0] - 0.13}]]
set right [grid [expr {[column $per_row] + 0.13}]]
proc strap {r j} {
    global strap_pitch
    set y [expr {[diffusion $r] + $j*$strap_pitch}]
    list [grid [expr {$y + 0.15}]] [grid [expr {$y + $strap_pitch - 0.15}]]
}
for {set r 0} {$r < $rows} {incr r} {
    for {set j 0} {$j < $straps} {incr j} {
        lassign [strap $r $j] y1 y2
        rect m2 $left $y1 $right $y2
        for {set k [expr {$j % 2}]} {$k <= $per_row} {incr k 2} {
            rect via1 [expr {[column $k] - 0.13}] [expr {$y1 + 0.05}] [expr {[column $k] + 0.13}] [expr {$y2 - 0.05}]
        }
    }
}

# metal3 stripes, vout and vin in turn
set stripes [expr {2*max(1, round(($right - $left)/3.8))}]
set stripe_gap 0.4
set stripe_pitch [expr {($right - $left + $stripe_gap)/$stripes}]
if {$stripes/2*($stripe_pitch - $stripe_gap)*$metal3_limit < $current/2.0} {
    error "metal3 stripes too narrow for $current mA: put more fingers in a row"
}
proc stripe {i} {
    global left stripe_pitch stripe_gap
    set x [expr {$left + $i*$stripe_pitch}]
    list [grid $x] [grid [expr {$x + $stripe_pitch - $stripe_gap}]]
}
set vout_top [lindex [strap [expr {$rows - 1}] [expr {$straps - 2}]] 1]
set vin_top [expr {$height - 0.065}]
for {set i 0} {$i < $stripes} {incr i} {
    lassign [stripe $i] x1 x2
    set net [expr {$i % 2}]
    rect m3 $x1 [lindex [strap 0 $net] 0] $x2 [expr {$net ? $vin_top : $vout_top}]
    for {set r 0} {$r < $rows} {incr r} {
        for {set j $net} {$j < $straps} {incr j 2} {
            lassign [strap $r $j] y1 y2
            rect via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
        }
    }
}

# ring to vin
lassign [stripe 1] x_first
lassign [stripe [expr {$stripes - 1}]] -> x_last
rect mcon $x_first [expr {$ring_top - 0.085}] $x_last [expr {$ring_top + 0.085}]
rect m1 [expr {$x_first - 0.06}] [expr {$ring_top - 0.13}] [expr {$x_last + 0.06}] [expr {$ring_top + 0.13}]
for {set i 1} {$i < $stripes} {incr i 2} {
    lassign [stripe $i] x1 x2
    rect m2 $x1 [expr {$ring_top - 0.2}] $x2 [expr {$ring_top + 0.2}]
    rect via1 [expr {$x1 + 0.05}] [expr {$ring_top - 0.13}] [expr {$x2 - 0.05}] [expr {$ring_top + 0.13}]
    rect via2 [expr {$x1 + 0.05}] [expr {$ring_top - 0.14}] [expr {$x2 - 0.05}] [expr {$ring_top + 0.14}]
}

# v2 pad
set pad_right [expr {$x_first - $stripe_gap}]
set pad_bottom [expr {$vout_top + $stripe_gap}]
set x_gate [expr {$rail_left + 0.13}]
rect m1 [expr {$x_gate - 0.13}] [expr {$y_top - 0.2}] [expr {$x_gate + 0.13}] [expr {$y_top + 0.2}]
rect m2 [expr {$x_gate - 0.18}] [expr {$y_top - 0.2}] [expr {$x_gate + 0.18}] [expr {$y_top + 0.2}]
rect via1 [expr {$x_gate - 0.13}] [expr {$y_top - 0.13}] [expr {$x_gate + 0.13}] [expr {$y_top + 0.13}]
rect via2 [expr {$x_gate - 0.14}] [expr {$y_top - 0.14}] [expr {$x_gate + 0.14}] [expr {$y_top + 0.14}]
rect m3 0 $pad_bottom $pad_right $height
rect m4 0 $pad_bottom $pad_right $height
rect via3 0.1 [expr {$pad_bottom + 0.1}] [expr {$pad_right - 0.1}] [expr {$height - 0.1}]

# port bars, vout below vin
rect m4 0 0 $width [expr {$middle - 0.2}]
rect m4 0 [expr {$middle + 0.2}] $width [expr {$pad_bottom - $stripe_gap}]
rect m4 [expr {$pad_right + $stripe_gap}] [expr {$middle + 0.2}] $width $height
for {set i 0} {$i < $stripes} {incr i} {
    lassign [stripe $i] x1 x2
    if {$i % 2} {
        rect via3 [expr {$x1 + 0.05}] [expr {$middle + 0.3}] [expr {$x2 - 0.05}] [expr {$vin_top - 0.05}]
    } else {
        rect via3 [expr {$x1 + 0.05}] [expr {[lindex [strap 0 0] 0] + 0.05}] [expr {$x2 - 0.05}] [expr {$middle - 0.3}]
    }
}

# cell ports
proc port_bar {name index class use x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c metal4
    select clear
    findlabel $name
    port make $index
    port class $class
    port use $use
}
port_bar vin 1 inout power [expr {$pad_right + $stripe_gap}] [expr {$middle + 0.2}] $width $height
port_bar v2 2 input analog 0 $pad_bottom $pad_right $height
port_bar vout 3 output power 0 0 $width [expr {$middle - 0.2}]

select top cell
save wacrail_pass
gds write wacrail_pass
quit -noprompt
