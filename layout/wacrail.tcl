drc off
snap internal

# the leaves, as their own scripts wrote them
foreach leaf {wacrail_core wacrail_pass wacrail_div} {
    gds read $leaf.gds
}
cellname rename (UNNAMED) wacrail
load wacrail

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

proc via {level x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16} $level]
    box [format %.3fum [expr {$x - $h}]] [format %.3fum [expr {$y - $h}]] \
        [format %.3fum [expr {$x + $h}]] [format %.3fum [expr {$y + $h}]]
    sky130::via${level}_draw
}

# a leaf with its lower left corner at (x, y), turned by flip when given
proc place {cell name x y {flip ""}} {
    box 0 0 0 0
    getcell $cell
    identify $name
    if {$flip ne ""} {
        $flip
    }
    lassign [box values] x1 y1
    move e [format %.3fum [expr {$x - $x1/200.0}]]
    move n [format %.3fum [expr {$y - $y1/200.0}]]
    select clear
}

# floorplan
# The core keeps its own origin. The pass device and the divider sit in a strip under it,
# where the core's pins come out on metal4 trunks, and every port of the macro leaves on
# metal4 at the lower edge. Metal5 is left to the chip's grid.
set bottom -40.0
set strip_top -10.0
set pass_x 108.5
set pass_y [expr {$strip_top - 23.39}]
set div_x 18.0
set div_y [expr {$strip_top - 12.77}]
place wacrail_core core 0 0
place wacrail_pass pass $pass_x $pass_y
# turned so that its vout and fb ports face the pass device
place wacrail_div divider $div_x $div_y sideways

# core trunks at its lower edge
array set trunk {v2 110.0 fb 111.0 vin 113.0 vout 114.0 vref 117.0 en 66.5}
set pin_y 0.8

# v2 and vin drop straight onto the pass device's gate pad and source bar
vwire m4 $trunk(v2) $pin_y [expr {$strip_top - 0.5}] 0.5
vwire m4 $trunk(vin) $pin_y [expr {$strip_top - 0.5}] 0.5

# fb to the divider's tap, on metal3 beside the pass device
set fb_y -2.0
set fb_x 106.0
set div_right [expr {$div_x + 86.71}]
vwire m4 $trunk(fb) $pin_y $fb_y 0.5
via 3 $trunk(fb) $fb_y
hwire m3 $fb_y $trunk(fb) $fb_x
vwire m3 $fb_x $fb_y [expr {$div_y + 2.875}]
hwire m3 [expr {$div_y + 2.875}] [expr {$div_right - 0.5}] $fb_x 0.5

# sense: the divider's own strap to the output pin, so that the load current's drop in the
# output strap lies inside the loop
set sense_x 105.0
set sense_y [expr {$div_y + 10.48}]
hwire m3 $sense_y [expr {$div_right - 0.5}] $sense_x 0.4
via 3 $sense_x $sense_y
vwire m4 $sense_x $sense_y [expr {$bottom + 0.7}] 0.5
hwire m4 [expr {$bottom + 0.7}] $sense_x [expr {$pass_x + 1.0}] 0.5

# output: the pass device's drain bar runs on down to the pin
set pass_right [expr {$pass_x + 16.07}]
rect m4 $pass_x $bottom $pass_right $pass_y

# the core's vout and cm join the output at the pin, on metal3 around the input strap
set vout_y -4.0
set vout_x 137.0
set cm_x 150.0
set join_y [expr {$bottom + 2.0}]
vwire m4 $trunk(vout) $pin_y $vout_y 0.5
via 3 $trunk(vout) $vout_y
hwire m3 $vout_y $trunk(vout) $cm_x
vwire m3 $cm_x $vout_y 5.0 1.0
vwire m3 $vout_x $vout_y $join_y
hwire m3 $join_y $vout_x [expr {$pass_right - 1.5}]
via 3 [expr {$pass_right - 1.5}] $join_y

# input: from the pass device's source bar round its right side to the pin, 7 um for 10 mA
# on metal4 at 125 C
set vin_x1 127.0
set vin_x2 134.0
rect m4 $pass_right [expr {$pass_y + 12.2}] $vin_x2 $strip_top
rect m4 $vin_x1 $bottom $vin_x2 $strip_top

# reference, on metal3 over the input strap to its pin
set vref_y -2.0
set vref_x 146.0
vwire m4 $trunk(vref) $pin_y $vref_y 0.5
via 3 $trunk(vref) $vref_y
hwire m3 $vref_y $trunk(vref) $vref_x
via 3 $vref_x $vref_y
rect m4 [expr {$vref_x - 0.5}] $bottom [expr {$vref_x + 0.5}] [expr {$vref_y + 0.16}]

# enable, straight down over the divider
rect m4 [expr {$trunk(en) - 0.5}] $bottom [expr {$trunk(en) + 0.5}] [expr {$pin_y + 0.5}]

# ground: the core's lower rail and the divider's ring to one strap at the left
set vss_x 10.0
rect m1 8.0 -3.0 12.0 1.0
via 1 $vss_x -2.4
via 2 $vss_x -2.4
via 3 $vss_x -2.4
rect m2 9.6 -2.8 10.4 -2.0
rect m3 9.6 -2.8 10.4 -2.0
rect m4 8.0 $bottom 12.0 -2.0
set div_vss_y [expr {$div_y + 6.4}]
hwire m3 $div_vss_y $vss_x [expr {$div_x + 0.5}] 1.0
via 3 $vss_x $div_vss_y

# pins on metal4 at the lower edge
proc pin {name index class use x1 x2} {
    global bottom
    box [format %.3fum $x1] [format %.3fum $bottom] [format %.3fum $x2] [format %.3fum [expr {$bottom + 1.0}]]
    label $name s metal4
    select clear
    findlabel $name
    port make $index
    port class $class
    port use $use
}
pin vin 1 inout power $vin_x1 $vin_x2
pin vref 2 input analog [expr {$vref_x - 0.5}] [expr {$vref_x + 0.5}]
pin en 3 input signal [expr {$trunk(en) - 0.5}] [expr {$trunk(en) + 0.5}]
pin vout 4 output power $pass_x $pass_right
pin vss 5 inout ground 8.0 12.0

select top cell
save wacrail
gds write wacrail
lef write ../lef/wacrail.lef -hide
quit -noprompt
