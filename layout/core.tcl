drc off
snap internal
cellname rename (UNNAMED) wacrail_core
load wacrail_core

# drawing helpers, all in microns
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

# a metal2 riser from a metal1 terminal at (x, y1) to a metal3 track at y2
proc drop {x y1 y2} {
    via 1 $x $y1
    vwire m2 $x $y1 $y2 0.3
    via 2 $x $y2
}

# kit device centred at (x, y); flip is upsidedown or empty
set devices [dict create]
proc dev {name type params x y {flip ""}} {
    global devices
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    if {$flip ne ""} {
        $flip
    }
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2)*0.0025}]
    set dy [expr {$y - ($y1 + $y2)*0.0025}]
    move [expr {$dx < 0 ? "w" : "e"}] [format %.3fum [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [format %.3fum [expr {abs($dy)}]]
    select clear
    dict set devices $name [dict merge $params [dict create x $x y $y flip $flip type $type]]
}

# source and drain column k of a MOS, k = 0 at the left
proc col {name k} {
    global devices
    dict with devices $name {}
    expr {$x + ($k - $nf/2.0)*($l + 0.29)}
}

# centre of finger i's gate, i = 1 at the left
proc gate {name i} {
    expr {([col $name [expr {$i - 1}]] + [col $name $i])/2.0}
}

# y of a feature at a given offset beyond the diffusion's edge, on the top (side 1) or
# the bottom (side -1) as drawn
proc edge {name side pfet nfet} {
    global devices
    dict with devices $name {}
    if {$flip eq "upsidedown"} {
        set side [expr {-$side}]
    }
    expr {$y + $side*($w/2.0 + ([string match *pfet* $type] ? $pfet : $nfet))}
}

# the gate contact strip and the guard ring's metal
proc strip {name side} {edge $name $side 0.32 0.275}
proc ring {name side} {edge $name $side 0.83 0.785}

# placement
# nmos row: bias and start-up on the left, the mirror, M7 and M5 on the right
set ny 7.0
dev nb sky130_fd_pr__nfet_01v8 {w 8 l 4 nf 2 viagb 100} 16.0 $ny
dev kick sky130_fd_pr__nfet_01v8 {w 0.42 l 4 nf 1 viagb 100} 25.5 $ny
dev ndown sky130_fd_pr__nfet_01v8 {w 0.42 l 8 nf 1 viagb 100} 35.0 $ny
dev hold sky130_fd_pr__nfet_01v8 {w 0.42 l 16 nf 1 viagb 100} 50.5 $ny
dev clamp sky130_fd_pr__nfet_01v8_lvt {w 1 l 1 nf 1 viagb 100} 62.0 $ny
dev dis sky130_fd_pr__nfet_01v8 {w 1 l 2 nf 1 viagb 100} 66.0 $ny
dev mir sky130_fd_pr__nfet_01v8 {w 8 l 2 nf 10 viagb 100} 82.0 $ny
dev m7 sky130_fd_pr__nfet_01v8 {w 8 l 0.5 nf 2 viagb 100} 98.0 $ny
dev m5 sky130_fd_pr__nfet_01v8 {w 6 l 0.25 nf 4 viagb 100} 103.0 $ny

# input pair: two rows, ABBA over BAAB, a dummy at each end, one well at the tail
dev pa sky130_fd_pr__pfet_01v8_lvt {w 6 l 2 nf 10 viagt 100} 82.0 29.5
dev pb sky130_fd_pr__pfet_01v8_lvt {w 6 l 2 nf 10 viagt 100} 82.0 41.5 upsidedown

# bias k = 4 side in its own well at ksource, the lvt pull-up at vin
dev ku sky130_fd_pr__pfet_01v8 {w 4 l 2 nf 8 viagt 100} 28.0 29.5
dev pup sky130_fd_pr__pfet_01v8_lvt {w 2 l 1 nf 1 viagt 100} 45.0 29.5

# mirror boost, ABBA with dummies
dev boost sky130_fd_pr__pfet_01v8 {w 8 l 4 nf 10 viagt 100} 82.0 63.0

# unit sources: dummy, diode, charge, five tail units, twelve M6 units, dummy
dev pu sky130_fd_pr__pfet_01v8 {w 4 l 2 nf 42 viagt 100} 62.0 79.5

# wiring helpers
# a point inside the diffusion of a MOS, up to 1 um from its centre towards side
proc inside {name side} {
    global devices
    dict with devices $name {}
    if {$flip eq "upsidedown"} {
        set side [expr {-$side}]
    }
    expr {$y + $side*min(1.0, max(0.0, $w/2.0 - 0.2))}
}

# m1 bar over the gate contacts of fingers i1 to i2 on one side
proc bar {name side i1 i2} {
    global devices
    set l [dict get $devices $name l]
    set y [strip $name $side]
    rect m1 [expr {[col $name [expr {$i1 - 1}]] + 0.165}] [expr {$y - 0.115}] \
        [expr {[col $name $i2] - 0.165}] [expr {$y + 0.115}]
}

# m1 link from a gate contact to the guard ring on the same side
proc tie {name side i} {
    set x [gate $name $i]
    rect m1 [expr {$x - 0.1}] [strip $name $side] [expr {$x + 0.1}] [ring $name $side]
}

# column k of a MOS to its guard ring on one side
proc toring {name k side} {
    set x [col $name $k]
    set y [inside $name $side]
    via 1 $x $y
    vwire m2 $x $y [ring $name $side] 0.3
    via 1 $x [ring $name $side]
}

# column k of a MOS to a metal3 track
proc tocol {name k y} {
    global devices
    set x [col $name $k]
    set side [expr {$y > [dict get $devices $name y] ? 1 : -1}]
    drop $x [inside $name $side] $y
}

proc track {y x1 x2} {hwire m3 $y $x1 $x2 0.4}
proc trunk {x y1 y2} {vwire m4 $x $y1 $y2 0.5}
proc tap3 {x y} {via 3 $x $y}

# resistors: end strips are dummies, tied to the substrate ring at both ends
dev rb sky130_fd_pr__res_high_po_0p69 {l 45 nx 6 viagb 100 viagt 100} 5.0 62.0
dev rm sky130_fd_pr__res_high_po_1p41 {l 30 nx 3 viagb 100 viagt 100} 118.0 22.0
dev rss sky130_fd_pr__res_high_po_0p35 {l 124 nx 8 viagb 100 viagt 100} 127.0 68.0

# capacitors
dev cm2a sky130_fd_pr__cap_mim_m3_1 {w 22.6 l 22.6} 146.0 15.0
dev cm2b sky130_fd_pr__cap_mim_m3_1 {w 22.6 l 22.6} 146.0 41.0
dev cm1a sky130_fd_pr__cap_mim_m3_1 {w 23.5 l 23.5} 146.0 67.5
dev cm1b sky130_fd_pr__cap_mim_m3_1 {w 23.5 l 23.5} 146.0 94.5
dev cd sky130_fd_pr__cap_mim_m3_1 {w 22 l 22} 20.0 101.5
dev css1 sky130_fd_pr__cap_mim_m3_1 {w 26 l 26} 47.0 101.5
dev css2 sky130_fd_pr__cap_mim_m3_1 {w 26 l 26} 76.0 101.5
dev css3 sky130_fd_pr__cap_mim_m3_1 {w 26 l 26} 105.0 101.5

# resistor strip i: its x, and the y of its contact at the top (1) or bottom (-1)
proc strip_x {name i} {
    global devices
    dict with devices $name {}
    set pitch [expr {[dict get {sky130_fd_pr__res_high_po_0p35 0.83 sky130_fd_pr__res_high_po_0p69 1.17 \
        sky130_fd_pr__res_high_po_1p41 1.89} $type]}]
    expr {$x + ($i - ($nx - 1)/2.0)*$pitch}
}
proc strip_end {name side} {
    global devices
    dict with devices $name {}
    expr {$y + $side*($l/2.0 + 1.0)}
}
proc res_ring {name side} {
    global devices
    dict with devices $name {}
    expr {$y + $side*($l/2.0 + 2.645)}
}

# m1 link between the contacts of strips i and j at one end
proc link {name i j side} {
    set y [strip_end $name $side]
    rect m1 [expr {[strip_x $name $i] - 0.125}] [expr {$y - 0.5}] [expr {[strip_x $name $j] + 0.125}] [expr {$y + 0.5}]
}

# a dummy strip tied to the substrate ring at both ends
proc dummy {name i} {
    set x [strip_x $name $i]
    foreach side {1 -1} {
        rect m1 [expr {$x - 0.125}] [strip_end $name $side] [expr {$x + 0.125}] [res_ring $name $side]
    }
}

# capacitor plates: top plate metal4 and bottom plate metal3 extents
proc cap_top {name} {
    global devices
    dict with devices $name {}
    list [expr {$x - $w/2.0 - 0.535}] [expr {$y - $l/2.0 + 0.195}] [expr {$x + $w/2.0 - 0.925}] [expr {$y + $l/2.0 - 0.195}]
}
proc cap_bottom {name} {
    global devices
    dict with devices $name {}
    list [expr {$x - $w/2.0 - 0.93}] [expr {$y - $l/2.0 - 0.2}] [expr {$x + $w/2.0 + 0.93}] [expr {$y + $l/2.0 + 0.2}]
}

# a stack of vias from metal1 up to metal4 at one point
proc stack {x y {top 3}} {
    for {set level 1} {$level <= $top} {incr level} {
        via $level $x $y
    }
    if {$top >= 2} {
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# tracks: channel 1 over the nmos row, the channel between the pair rows,
# channel 2 under the boost row and channel 3 under the unit sources
proc t1 {net} {expr {13.0 + 0.8*[lsearch {x v1 v2 vout sten delay vin rs fb vn vbp} $net]}}
proc tm {net} {expr {34.0 + 0.7*[lsearch {v1a xa xb v1b tail} $net]}}
proc t2 {net} {expr {46.5 + 0.8*[lsearch {fb rs v1 x vbp} $net]}}
proc t3 {net} {expr {69.0 + 0.8*[lsearch {vin tail v2 vbp delay} $net]}}

# metal4 trunks between the channels
array set trunk_x {vbp 52.0 delay 53.0 tail 56.0 x 108.0 v1 109.0 v2 110.0 fb 111.0 rs 112.0 vin 113.0 vout 114.0}

# substrate: the vss rail, every nmos and resistor ring, a trunk up the left edge
rect m1 0.3 0.3 158.5 1.5
foreach name {nb kick ndown hold clamp dis mir m7 m5} {
    set x [dict get $devices $name x]
    rect m1 [expr {$x - 0.25}] 0.9 [expr {$x + 0.25}] [ring $name -1]
}
foreach name {rm rss} {
    set x [dict get $devices $name x]
    rect m1 [expr {$x - 0.25}] 0.9 [expr {$x + 0.25}] [res_ring $name -1]
}
stack 0.7 0.9
trunk 0.7 0.9 101.5
rect m1 0.4 [expr {[res_ring rb -1] - 0.115}] 1.2 [expr {[res_ring rb -1] + 0.115}]
stack 0.7 [res_ring rb -1]

# bias nmos pair: ndiode on the left column, nmirror on the right, gates at vn
toring nb 1 -1
bar nb 1 1 2
tocol nb 0 [t1 vn]
drop [gate nb 1] [strip nb 1] [t1 vn]
tocol nb 2 [t1 vbp]

# start-up
toring kick 0 -1
tocol kick 1 [t1 vbp]
drop [gate kick 1] [strip kick 1] [t1 sten]
toring ndown 0 -1
tocol ndown 1 [t1 sten]
drop [gate ndown 1] [strip ndown 1] [t1 delay]
toring hold 0 -1
tocol hold 1 [t1 delay]
drop [gate hold 1] [strip hold 1] [t1 sten]
tocol clamp 0 [t1 vin]
tocol clamp 1 [t1 delay]
drop [gate clamp 1] [strip clamp 1] [t1 delay]
toring dis 0 -1
tocol dis 1 [t1 rs]
drop [gate dis 1] [strip dis 1] [t1 sten]

# mirror: M3 on columns 2 and 8 (x), M4 on 4 and 6 (v1), dummies at the ends
foreach k {0 1 3 5 7 9 10} {toring mir $k -1}
tie mir -1 1
tie mir -1 10
tocol mir 2 [t1 x]
tocol mir 8 [t1 x]
tocol mir 4 [t1 v1]
tocol mir 6 [t1 v1]
bar mir 1 2 9
drop [gate mir 5] [strip mir 1] [t1 x]

# feedforward M7
toring m7 0 -1
toring m7 2 -1
tocol m7 1 [t1 vout]
bar m7 1 1 2
drop [expr {[col m7 1] - 0.55}] [strip m7 1] [t1 x]

# M5: its gate contacts alternate, so both bars meet on the left
toring m5 0 -1
toring m5 2 -1
toring m5 4 -1
tocol m5 1 [t1 v2]
tocol m5 3 [t1 v2]
bar m5 1 2 4
bar m5 -1 1 3
set xu [expr {[col m5 0] - 0.5}]
rect m1 [expr {$xu - 0.09}] [expr {[strip m5 -1] - 0.115}] [expr {[col m5 0] + 0.3}] [expr {[strip m5 -1] + 0.115}]
rect m1 [expr {$xu - 0.09}] [expr {[strip m5 1] - 0.115}] [expr {[col m5 1] + 0.3}] [expr {[strip m5 1] + 0.115}]
rect m1 [expr {$xu - 0.09}] [expr {[strip m5 -1] - 0.115}] [expr {$xu + 0.09}] [expr {[strip m5 1] + 0.115}]
drop $xu [strip m5 1] [t1 v1]

# input pair: the lower row ABBA, the upper BAAB, drawn upside down so that both rows'
# drains face the channel between them. A is M1 (fb to v1), B is M2 (rs to x); columns
# 2 and 8 drain one device, 4 and 6 the other, and the sources and dummies go to the ring
proc pair_row {name drain28 drain46 gate23 gate47 gate89} {
    foreach k {0 1 3 5 7 9 10} {toring $name $k 1}
    tie $name 1 1
    tie $name 1 10
    foreach k {2 8} {drop [col $name $k] [inside $name 1] $drain28}
    foreach k {4 6} {drop [col $name $k] [inside $name 1] $drain46}
    bar $name -1 2 3
    bar $name -1 4 7
    bar $name -1 8 9
    drop [gate $name 2] [strip $name -1] $gate23
    drop [gate $name 5] [strip $name -1] $gate47
    drop [gate $name 9] [strip $name -1] $gate89
    drop [col $name 0] [ring $name 1] [tm tail]
}
pair_row pa [tm v1a] [tm xa] [t1 fb] [t1 rs] [t1 fb]
pair_row pb [tm xb] [tm v1b] [t2 rs] [t2 fb] [t2 rs]

# k = 4 units: sources and well at ksource, drains at vn, gates at vbp
foreach k {0 2 4 6 8} {toring ku $k 1}
foreach k {1 3 5 7} {tocol ku $k [t1 vn]}
bar ku -1 1 8
drop [gate ku 2] [strip ku -1] [t1 vbp]

# lvt pull-up: source and well at vin, drain at sten, gate at delay
toring pup 0 1
tocol pup 1 [t1 sten]
drop [gate pup 1] [strip pup -1] [t1 delay]

# boost: M8 on drains 2 and 8 (x), M9 on 4 and 6 (v1), sources and well at vin
foreach k {0 1 3 5 7 9 10} {toring boost $k 1}
tie boost 1 1
tie boost 1 10
tocol boost 2 [t2 x]
tocol boost 8 [t2 x]
tocol boost 4 [t2 v1]
tocol boost 6 [t2 v1]
bar boost -1 2 9
drop [gate boost 2] [strip boost -1] [t2 vbp]
drop [col boost 0] [ring boost 1] [t3 vin]

# unit sources, two fingers a unit, drains on the odd columns
for {set k 0} {$k <= 42} {incr k 2} {toring pu $k 1}
toring pu 1 1
toring pu 41 1
foreach i {1 2 41 42} {tie pu 1 $i}
tocol pu 3 [t3 vbp]
tocol pu 5 [t3 delay]
foreach k {7 9 11 13 15} {tocol pu $k [t3 tail]}
for {set k 17} {$k <= 39} {incr k 2} {tocol pu $k [t3 v2]}
bar pu -1 3 40
drop [gate pu 3] [strip pu -1] [t3 vbp]

# vin from the pull-up's well to the unit row's ring
set xv [col pu 14]
via 1 $xv [ring pup 1]
rect m1 [expr {[col pup 1] + 0.3}] [expr {[ring pup 1] - 0.115}] [expr {$xv + 0.18}] [expr {[ring pup 1] + 0.115}]
vwire m2 $xv [ring pup 1] [ring pu 1] 0.3

# channel tracks, each from its leftmost riser to its trunk or rightmost riser
track [t1 x] [col mir 2] $trunk_x(x)
track [t1 v1] [col mir 4] $trunk_x(v1)
track [t1 v2] [col m5 1] $trunk_x(v2)
track [t1 vout] [col m7 1] $trunk_x(vout)
track [t1 sten] [gate kick 1] [gate dis 1]
track [t1 delay] [gate ndown 1] [col clamp 1]
track [t1 vin] [col clamp 0] $trunk_x(vin)
track [t1 rs] [col dis 1] $trunk_x(rs)
track [t1 fb] [gate pa 2] $trunk_x(fb)
track [t1 vn] [col nb 0] [col ku 7]
track [t1 vbp] [col nb 2] $trunk_x(vbp)
track [tm v1a] [col pa 2] $trunk_x(v1)
track [tm xa] [col pa 4] $trunk_x(x)
track [tm xb] [col pb 2] $trunk_x(x)
track [tm v1b] [col pb 4] $trunk_x(v1)
track [tm tail] $trunk_x(tail) [col pa 0]
track [t2 fb] [gate pb 5] $trunk_x(fb)
track [t2 rs] [gate pb 2] $trunk_x(rs)
track [t2 v1] [col boost 4] $trunk_x(v1)
track [t2 x] [col boost 2] $trunk_x(x)
track [t2 vbp] $trunk_x(vbp) [gate boost 2]
track [t3 vin] [col boost 0] $trunk_x(vin)
track [t3 tail] [col pu 7] $trunk_x(tail)
track [t3 v2] [col pu 17] $trunk_x(v2)
track [t3 vbp] [gate pu 3] $trunk_x(vbp)
track [t3 delay] [col pu 5] $trunk_x(delay)

# trunks and their taps on the tracks
proc trunk_taps {net args} {
    global trunk_x
    set x $trunk_x($net)
    trunk $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
    foreach y $args {tap3 $x $y}
}
trunk_taps vbp [t1 vbp] [t2 vbp] [t3 vbp]
trunk_taps delay [t1 delay] [t3 delay]
trunk_taps tail [tm tail] [t3 tail]
trunk_taps x [t1 x] [tm xa] [tm xb] [t2 x]
trunk_taps v1 [t1 v1] [tm v1a] [tm v1b] [t2 v1]
trunk_taps v2 [t1 v2] [t3 v2]
trunk_taps fb [t1 fb] [t2 fb]
trunk_taps rs [t1 rs] [t2 rs]
trunk_taps vin [t1 vin] [t3 vin]
trunk_taps vout [t1 vout]

# bias resistor: vin at the foot of strip 1, ksource at the foot of strip 4
dummy rb 0
dummy rb 5
link rb 1 2 1
link rb 2 3 -1
link rb 3 4 1
set yb [strip_end rb -1]
stack [strip_x rb 1] $yb 2
hwire m3 $yb [strip_x rb 1] $xv
via 2 $xv $yb
via 1 [strip_x rb 4] $yb
set yk 34.0
vwire m2 [strip_x rb 4] $yb $yk 0.3
via 2 [strip_x rb 4] $yk
hwire m3 $yk [strip_x rb 4] [col ku 0]
vwire m2 [col ku 0] [ring ku 1] $yk 0.3
via 2 [col ku 0] $yk

# Rm1: n1 at the top of the middle strip, v2 at its foot
dummy rm 0
dummy rm 2
set yv [strip_end rm -1]
stack [strip_x rm 1] $yv 2
hwire m3 $yv [strip_x rm 1] $trunk_x(v2)
trunk_taps v2 $yv [t1 v2]
set yn [strip_end rm 1]
set yn1 57.0
stack [strip_x rm 1] $yn 2
vwire m3 [strip_x rm 1] $yn $yn1
lassign [cap_bottom cm1a] bx1
hwire m3 $yn1 [strip_x rm 1] [expr {$bx1 + 0.5}]

# soft-start resistor: vref at the foot of strip 1, rs at the foot of strip 6
dummy rss 0
dummy rss 7
link rss 1 2 1
link rss 2 3 -1
link rss 3 4 1
link rss 4 5 -1
link rss 5 6 1
set ys [strip_end rss -1]
stack [strip_x rss 6] $ys 2
set yr 3.0
vwire m3 [strip_x rss 6] $ys $yr
hwire m3 $yr [strip_x rss 6] $trunk_x(rs)
trunk_taps rs $yr [t1 rs]
stack [strip_x rss 1] $ys 3
vwire m4 [strip_x rss 1] $ys 0.6 0.5

# Cm2 (top plates at x, bottom plates at cm) and Cm1 (top plates at v1, bottom plates at
# n1): each pair's plates are joined, and its trunk reaches the lower top plate on metal3
proc comp_cap {lower upper net y} {
    global trunk_x
    vwire m4 145.0 [lindex [cap_top $lower] 3] [lindex [cap_top $upper] 1] 0.5
    vwire m3 146.0 [lindex [cap_bottom $lower] 3] [lindex [cap_bottom $upper] 1] 1.0
    trunk_taps $net $y [t1 $net]
    hwire m3 $y $trunk_x($net) 131.8
    via 3 131.8 $y
    hwire m4 $y 131.8 [expr {[lindex [cap_top $lower] 0] + 0.5}] 0.5
}
comp_cap cm2a cm2b x 24.0
comp_cap cm1a cm1b v1 60.0

# soft-start capacitors: tops at rs through the rs trunk, bottoms at vss
set ytop 117.0
foreach name {css1 css2 css3} {
    set x [expr {[dict get $devices $name x] - 1.0}]
    vwire m4 $x [expr {[lindex [cap_top $name] 3] - 1.0}] $ytop 0.5
}
hwire m4 $ytop [expr {[dict get $devices css1 x] - 1.0}] [expr {[dict get $devices css3 x] - 1.0}] 0.5
trunk $trunk_x(rs) [t2 rs] [expr {[lindex [cap_top css3] 1] + 1.0}]
# the gaps between bottom plates are filled whole, because a narrow bridge between two
# large plates breaks the wide-metal3 spacing rule
foreach {left right} {cd css1 css1 css2 css2 css3} {
    lassign [cap_bottom $left] -> y1 x1 y2
    lassign [cap_bottom $right] x2
    rect m3 [expr {$x1 - 0.2}] $y1 [expr {$x2 + 0.2}] $y2
}
hwire m3 101.5 0.7 [expr {[lindex [cap_bottom cd] 0] + 0.5}] 1.0
via 3 0.7 101.5

# delay capacitor: top at delay through the delay trunk
set yd 86.0
set xd [expr {[dict get $devices cd x] + 5.0}]
trunk $trunk_x(delay) [t3 delay] $yd
hwire m4 $yd $xd $trunk_x(delay) 0.5
vwire m4 $xd $yd [expr {[lindex [cap_top cd] 1] + 1.0}] 0.5

# vin: the unit row's ring joins the vin trunk
set yp [ring pu 1]
set xp [col pu 42]
stack $xp $yp 2
hwire m3 $yp $xp $trunk_x(vin)
trunk_taps vin $yp [t1 vin]

# ports on metal at the lower edge, and the labels that the benches read
foreach net {vin fb v2 vout} {
    trunk $trunk_x($net) 0.6 [t1 $net]
}
proc pin {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}
pin vin metal4 $trunk_x(vin) 0.8
pin vref metal4 [strip_x rss 1] 0.8
pin fb metal4 $trunk_x(fb) 0.8
pin cm metal3 146.0 28.0
pin v2 metal4 $trunk_x(v2) 0.8
pin vout metal4 $trunk_x(vout) 0.8
pin vss metal1 80.0 0.9
set index 1
foreach name {vin vref fb cm v2 vout vss} {
    select clear
    box [format %.3fum 0] 0 0 0
    findlabel $name
    port make $index
    incr index
}
pin v1 metal3 [expr {$trunk_x(v1) - 2.0}] [t1 v1]
pin x metal3 [expr {$trunk_x(x) - 2.0}] [t1 x]
pin n1 metal3 [strip_x rm 1] 50.0
pin rs metal3 [expr {$trunk_x(rs) - 2.0}] [t1 rs]
pin sten metal3 [expr {[gate dis 1] - 1.0}] [t1 sten]
pin vbp metal3 [expr {$trunk_x(vbp) - 2.0}] [t1 vbp]
pin tail metal3 [expr {$trunk_x(tail) + 2.0}] [tm tail]

select top cell
save wacrail_core
gds write wacrail_core
quit -noprompt
