drc off
snap internal

# leaves as drawn
foreach leaf {wacrail_core wacrail_pass wacrail_div} {
    gds read $leaf.gds
}
cellname rename (UNNAMED) wacrail
load wacrail

source [file join [file dirname [info script]] draw.tcl]

# place a leaf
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
# the pass device and the divider sit in a strip under the core, where its pins leave on
# metal4, and metal5 is left to the chip's grid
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

# core trunks
array set trunk {v2 110.0 fb 111.0 vin 113.0 vout 114.0 vref 117.0 en 66.5}
set pin_y 0.8

# v2 and vin to the pass device
vwire m4 $trunk(v2) $pin_y [expr {$strip_top - 0.5}] 0.5
vwire m4 $trunk(vin) $pin_y [expr {$strip_top - 0.5}] 0.5

# fb to the divider
set fb_y -2.0
set fb_x 106.0
set div_right [expr {$div_x + 86.71}]
vwire m4 $trunk(fb) $pin_y $fb_y 0.5
via 3 $trunk(fb) $fb_y
hwire m3 $fb_y $trunk(fb) $fb_x
vwire m3 $fb_x $fb_y [expr {$div_y + 2.875}]
hwire m3 [expr {$div_y + 2.875}] [expr {$div_right - 0.5}] $fb_x 0.5

# sense strap
# the divider takes vout at the pin on a strap of its own, so that the load current's drop
# in the output strap lies inside the loop
set sense_x 105.0
set sense_y [expr {$div_y + 10.48}]
hwire m3 $sense_y [expr {$div_right - 0.5}] $sense_x 0.4
via 3 $sense_x $sense_y
vwire m4 $sense_x $sense_y [expr {$bottom + 0.7}] 0.5
hwire m4 [expr {$bottom + 0.7}] $sense_x [expr {$pass_x + 1.0}] 0.5

# output strap
set pass_right [expr {$pass_x + 16.07}]
rect m4 $pass_x $bottom $pass_right $pass_y

# core vout and cm to the pin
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

# input strap
# 7 um for 10 ma on metal4 at 125 c
set vin_x1 127.0
set vin_x2 134.0
rect m4 $pass_right [expr {$pass_y + 12.2}] $vin_x2 $strip_top
rect m4 $vin_x1 $bottom $vin_x2 $strip_top

# reference strap
set vref_y -2.0
set vref_x 146.0
vwire m4 $trunk(vref) $pin_y $vref_y 0.5
via 3 $trunk(vref) $vref_y
hwire m3 $vref_y $trunk(vref) $vref_x
via 3 $vref_x $vref_y
rect m4 [expr {$vref_x - 0.5}] $bottom [expr {$vref_x + 0.5}] [expr {$vref_y + 0.16}]

# enable strap
rect m4 [expr {$trunk(en) - 0.5}] $bottom [expr {$trunk(en) + 0.5}] [expr {$pin_y + 0.5}]

# ground strap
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

# macro pins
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
