drc off
snap internal
cellname rename (UNNAMED) wacrail_core
load wacrail_core

source [file join [file dirname [info script]] draw.tcl]

# metal2 riser to a metal3 track
proc drop {x y1 y2 {upright 0}} {
    via 1 $x $y1 $upright
    vwire m2 $x $y1 $y2 0.3
    via 2 $x $y2
}

# centred kit device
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

# source and drain column
proc col {name k} {
    global devices
    dict with devices $name {}
    expr {$x + ($k - $nf/2.0)*($l + 0.29)}
}

# centre of gate i
proc gate {name i} {
    expr {([col $name [expr {$i - 1}]] + [col $name $i])/2.0}
}

# y beyond the diffusion
proc edge {name side pfet nfet} {
    global devices
    dict with devices $name {}
    if {$flip eq "upsidedown"} {
        set side [expr {-$side}]
    }
    expr {$y + $side*($w/2.0 + ([string match *pfet* $type] ? $pfet : $nfet))}
}

# gate contacts and guard ring
proc strip {name side} {edge $name $side 0.32 0.275}
proc ring {name side} {edge $name $side 0.83 0.785}

# placement
# nmos row
set ny 7.0
dev offn sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 viagb 100} 2.9 $ny
dev offd sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 viagb 100} 5.9 $ny
dev kickon sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 viagb 100} 8.9 $ny
dev nb sky130_fd_pr__nfet_01v8 {w 8 l 4 nf 2 viagb 100} 16.0 $ny
dev kick sky130_fd_pr__nfet_01v8 {w 0.42 l 4 nf 1 viagb 100} 25.5 $ny
dev ndown sky130_fd_pr__nfet_01v8 {w 0.42 l 8 nf 1 viagb 100} 35.0 $ny
dev hold sky130_fd_pr__nfet_01v8 {w 0.42 l 16 nf 1 viagb 100} 50.5 $ny
dev clamp sky130_fd_pr__nfet_01v8_lvt {w 1 l 1 nf 1 viagb 100} 62.0 $ny
dev inn sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 viagb 100} 65.0 $ny
dev bufn sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 viagb 100} 68.0 $ny
dev mir sky130_fd_pr__nfet_01v8 {w 8 l 2 nf 10 viagb 100} 82.0 $ny
dev m7 sky130_fd_pr__nfet_01v8 {w 8 l 0.5 nf 2 viagb 100} 98.0 $ny
dev m5 sky130_fd_pr__nfet_01v8 {w 6 l 0.25 nf 4 viagb 100} 103.0 $ny
dev v1clamp sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 viagb 100} 107.6 $ny
dev pulldown sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 1 viagb 100} 110.6 $ny
dev tracking sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 1 viagb 100} 113.6 $ny
dev refswitch sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 viagb 100} 117.4 $ny

# re-arm stack
# it sits low in channel 1 over the start-up devices, where only risers cross
dev arm sky130_fd_pr__nfet_01v8 {w 0.42 l 16 nf 6 viagb 100} 53.09 13.8

# input pair, ABBA over BAAB
dev pa sky130_fd_pr__pfet_01v8_lvt {w 6 l 2 nf 10 viagt 100} 82.0 29.5
dev pb sky130_fd_pr__pfet_01v8_lvt {w 6 l 2 nf 10 viagt 100} 82.0 41.5 upsidedown

# k = 4 units and sten pull-up
dev ku sky130_fd_pr__pfet_01v8 {w 4 l 2 nf 8 viagt 100} 28.0 29.5
dev pup sky130_fd_pr__pfet_01v8_lvt {w 2 l 1 nf 1 viagt 100} 45.0 29.5

# power-down and enable pmos
# ring tops level with the pull-up's, and wells 1.3 um apart
dev offp sky130_fd_pr__pfet_01v8 {w 1 l 0.5 nf 1 viagt 100} 49.0 30.0
dev inp sky130_fd_pr__pfet_01v8 {w 0.42 l 2 nf 1 viagt 100} 53.6 30.29
dev bufp sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 viagt 100} 58.0 30.0

# pass-gate hold
dev gatehold sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.35 nf 1 viagt 100} 105.5 29.5

# mirror boost, ABBA with dummies
dev boost sky130_fd_pr__pfet_01v8 {w 8 l 4 nf 10 viagt 100} 82.0 63.0

# unit sources
# in order a dummy, the diode, 2 charge, 5 tail and 12 M6 units, and a dummy
dev pu sky130_fd_pr__pfet_01v8 {w 4 l 2 nf 44 viagt 100} 64.29 79.5

# upper row, slew paths and detector
# the row jumps the soft-start resistor, and separate wells keep 1.4 um apart
set yu 120.4
set x 1.0
set kind ""
foreach {name type params} {
    opui pfet_01v8 {w 5 l 1 nf 4}
    ods pfet_01v8 {w 4 l 2 nf 1}
    opu pfet_01v8 {w 1 l 0.15 nf 1}
    omirror nfet_01v8 {w 0.8 l 4 nf 2}
    obs pfet_01v8 {w 1.6 l 2 nf 1}
    updi nfet_01v8 {w 5 l 1 nf 6}
    uds nfet_01v8 {w 4 l 4 nf 1}
    upd nfet_01v8 {w 1 l 0.15 nf 1}
    umirror pfet_01v8 {w 0.8 l 2 nf 2}
    ubs nfet_01v8 {w 1.6 l 4 nf 1}
    ctail pfet_01v8 {w 4 l 2 nf 1}
    cpair pfet_01v8_lvt {w 2 l 2 nf 10 viagb 100}
    cmirror nfet_01v8 {w 2 l 4 nf 2}
    gainn nfet_01v8 {w 1 l 1 nf 1}
    gainp pfet_01v8 {w 4 l 2 nf 1}
    norp pfet_01v8 {w 1 l 0.15 nf 3}
    nor1 nfet_01v8 {w 0.42 l 0.15 nf 1}
    nor2 nfet_01v8 {w 0.42 l 0.15 nf 1}
    nor3 nfet_01v8 {w 0.42 l 0.15 nf 1}
    invn nfet_01v8 {w 0.42 l 0.15 nf 1}
    invp pfet_01v8 {w 1 l 0.15 nf 1}
    foot nfet_01v8 {w 1 l 0.5 nf 1}
    hys nfet_01v8 {w 1 l 0.5 nf 1}
} {
    set width [expr {[dict get $params nf]*([dict get $params l] + 0.29) + 1.67}]
    if {$kind ne ""} {
        set x [expr {$x + ([string index $type 0] ne $kind ? 1.0 : $kind eq "p" ? 1.4 : 0.6)}]
    }
    if {$x < 123.2 && $x + $width > 122.6} {
        set x 131.5
    }
    set kind [string index $type 0]
    lappend params [expr {$kind eq "p" ? "viagt" : "viagb"}] 100
    dev $name sky130_fd_pr__$type $params [expr {$x + $width/2.0}] $yu
    set x [expr {$x + $width}]
}

# wiring helpers
# point in the diffusion
proc inside {name side} {
    global devices
    dict with devices $name {}
    if {$flip eq "upsidedown"} {
        set side [expr {-$side}]
    }
    expr {$y + $side*min(1.0, max(0.0, $w/2.0 - 0.2))}
}

# m1 bar over gates
proc bar {name side i1 i2} {
    global devices
    set l [dict get $devices $name l]
    set y [strip $name $side]
    rect m1 [expr {[col $name [expr {$i1 - 1}]] + 0.165}] [expr {$y - 0.115}] \
        [expr {[col $name $i2] - 0.165}] [expr {$y + 0.115}]
}

# gate contact to guard ring
proc tie {name side i} {
    set x [gate $name $i]
    rect m1 [expr {$x - 0.1}] [strip $name $side] [expr {$x + 0.1}] [ring $name $side]
}

# columns at minimum pitch
proc tight {name} {
    global devices
    expr {[dict get $devices $name l] < 0.2}
}

# column to guard ring
proc toring {name k side} {
    set x [col $name $k]
    set y [inside $name $side]
    via 1 $x $y [tight $name]
    vwire m2 $x $y [ring $name $side] 0.3
    via 1 $x [ring $name $side]
}

# column to metal3 track
proc tocol {name k y} {
    global devices
    set x [col $name $k]
    set side [expr {$y > [dict get $devices $name y] ? 1 : -1}]
    drop $x [inside $name $side] $y [tight $name]
}

# pmos source up to track
proc source_up {name k y} {
    toring $name $k 1
    drop [col $name $k] [ring $name 1] $y
}

# gate to track, offset dx on metal1
# short devices leave no room for a riser between their columns
proc gate_drop {name i side dx y} {
    set x [gate $name $i]
    set ys [strip $name $side]
    rect m1 [expr {min($x, $x + $dx) - 0.1}] [expr {$ys - 0.115}] [expr {max($x, $x + $dx) + 0.1}] [expr {$ys + 0.115}]
    drop [expr {$x + $dx}] $ys $y
}

# pad on an unused gate contact
# a short device's gate contact alone breaks the metal1 area rule
proc pad {name side} {
    set x [gate $name 1]
    set y [strip $name $side]
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.115}] [expr {$x + 0.25}] [expr {$y + 0.115}]
}

proc track {y args} {hwire m3 $y [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args] 0.4}
proc trunk {x y1 y2} {vwire m4 $x $y1 $y2 0.5}
proc tap3 {x y} {via 3 $x $y}

# resistors, a dummy strip at each end
dev rb sky130_fd_pr__res_high_po_0p69 {l 45 nx 6 viagb 100 viagt 100} 5.0 62.0
dev rm sky130_fd_pr__res_high_po_1p41 {l 30 nx 3 viagb 100 viagt 100} 118.0 28.0
dev rss sky130_fd_pr__res_high_po_0p35 {l 124 nx 8 viagb 100 viagt 100} 127.0 68.0
# detector divider across the top
dev rdet sky130_fd_pr__res_high_po_0p35 {l 124 nx 19 viagb 100 viagt 100} 66.5 142.0 clockwise
# hysteresis half unit
dev rdh sky130_fd_pr__res_high_po_0p35 {l 62 nx 3 viagb 100 viagt 100} 88.9 131.4 clockwise

# capacitors
dev cm2a sky130_fd_pr__cap_mim_m3_1 {w 22.6 l 22.6} 146.0 15.0
dev cm2b sky130_fd_pr__cap_mim_m3_1 {w 22.6 l 22.6} 146.0 41.0
dev cm1a sky130_fd_pr__cap_mim_m3_1 {w 23.5 l 23.5} 146.0 67.5
dev cm1b sky130_fd_pr__cap_mim_m3_1 {w 23.5 l 23.5} 146.0 94.5
dev cd sky130_fd_pr__cap_mim_m3_1 {w 22 l 22} 20.0 101.5
dev css1 sky130_fd_pr__cap_mim_m3_1 {w 26 l 26} 47.0 101.5
dev co sky130_fd_pr__cap_mim_m3_1 {w 12 l 12} 70.0 94.5
dev cu sky130_fd_pr__cap_mim_m3_1 {w 12 l 12} 70.0 108.5
dev cdet sky130_fd_pr__cap_mim_m3_1 {w 10 l 10} 86.0 101.5

# end contact of strip i, top (1) or bottom (-1) as generated
proc strip_point {name i side} {
    global devices
    dict with devices $name {}
    set pitch [dict get {sky130_fd_pr__res_high_po_0p35 0.83 sky130_fd_pr__res_high_po_0p69 1.17 \
        sky130_fd_pr__res_high_po_1p41 1.89} $type]
    set along [expr {($i - ($nx - 1)/2.0)*$pitch}]
    set across [expr {$side*($l/2.0 + 1.0)}]
    if {$flip eq "clockwise"} {
        return [list [expr {$x + $across}] [expr {$y - $along}]]
    }
    list [expr {$x + $along}] [expr {$y + $across}]
}
proc strip_x {name i} {lindex [strip_point $name $i 1] 0}
proc strip_end {name side} {lindex [strip_point $name 0 $side] 1}
proc res_ring {name side} {
    global devices
    dict with devices $name {}
    expr {($flip eq "clockwise" ? $x : $y) + $side*($l/2.0 + 2.645)}
}

# m1 link of strips i and j
proc link {name i j side} {
    global devices
    lassign [strip_point $name $i $side] x1 y1
    lassign [strip_point $name $j $side] x2 y2
    if {[dict get $devices $name flip] eq "clockwise"} {
        rect m1 [expr {$x1 - 0.5}] [expr {min($y1,$y2) - 0.125}] [expr {$x1 + 0.5}] [expr {max($y1,$y2) + 0.125}]
    } else {
        rect m1 [expr {min($x1,$x2) - 0.125}] [expr {$y1 - 0.5}] [expr {max($x1,$x2) + 0.125}] [expr {$y1 + 0.5}]
    }
}

# dummy strip to substrate ring
proc dummy {name i} {
    global devices
    foreach side {1 -1} {
        lassign [strip_point $name $i $side] x y
        set r [res_ring $name $side]
        if {[dict get $devices $name flip] eq "clockwise"} {
            rect m1 [expr {min($x,$r)}] [expr {$y - 0.125}] [expr {max($x,$r)}] [expr {$y + 0.125}]
        } else {
            rect m1 [expr {$x - 0.125}] [expr {min($y,$r)}] [expr {$x + 0.125}] [expr {max($y,$r)}]
        }
    }
}

# top and bottom plate extents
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

# via stack from metal1
proc stack {x y {top 3}} {
    for {set level 1} {$level <= $top} {incr level} {
        via $level $x $y
    }
    if {$top >= 2} {
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# channel tracks
# t1 over the nmos row, tm between the pair rows, t2 under the boost row, t3 under the unit
# sources and t4 over the upper row. nets on t4 whose spans do not meet share a track
proc t1 {net} {expr {13.0 + 0.8*[lsearch {x v1 v2 vout sten delay vin rs fb vn vbp eni enb kick en okb ok} $net]}}
proc tm {net} {expr {34.0 + 0.7*[lsearch {v1a xa xb v1b tail} $net]}}
proc t2 {net} {expr {46.5 + 0.8*[lsearch {fb rs v1 x vbp} $net]}}
proc t3 {net} {expr {69.0 + 0.8*[lsearch {vin tail v2 vbp delay} $net]}}
proc t4 {net} {
    expr {125.0 + 0.8*[dict get {od 0 ud 0 u 0 dtail 0 mirror 0 low 0 vref 1 okb 1
        o 2 good 2 ok 2 tap 3 v2 4 sten 4 vn 5 eni 5 vbp 6 enb 6 vin 7 foot 8 foot2 9} $net]}
}

# metal4 trunks
array set trunk_x {vbp 52.0 delay 53.0 tail 56.0 x 108.0 v1 109.0 v2 110.0 fb 111.0 rs 112.0 vin 113.0 vout 114.0
    en 66.5}
array set upper_x {vbp 115.0 vn 116.0 sten 118.0 eni 119.0 enb 120.0 ok 121.0 okb 122.0}
set upper_x(vref) [col refswitch 0]

# substrate and vss rails
set yrail 115.6
rect m1 0.3 0.3 158.5 1.5
rect m1 0.3 [expr {$yrail - 0.4}] 152.0 [expr {$yrail + 0.4}]
foreach name {offn offd kickon nb kick ndown hold clamp inn bufn mir m7 m5 v1clamp pulldown tracking refswitch} {
    set x [dict get $devices $name x]
    rect m1 [expr {$x - 0.25}] 0.9 [expr {$x + 0.25}] [ring $name -1]
}
foreach name {omirror updi upd uds ubs cmirror gainn nor1 nor2 nor3 invn foot hys} {
    set x [dict get $devices $name x]
    rect m1 [expr {$x - 0.25}] $yrail [expr {$x + 0.25}] [ring $name -1]
}
# re-arm ring
rect m1 21.55 0.9 22.05 [ring arm -1]
foreach {name dx} {rm 2.5 rss 0.0} {
    set x [expr {[dict get $devices $name x] + $dx}]
    rect m1 [expr {$x - 0.25}] 0.9 [expr {$x + 0.25}] [res_ring $name -1]
}
stack 0.7 0.9
trunk 0.7 0.9 [dict get $devices rdet y]
rect m1 0.4 [expr {[res_ring rb -1] - 0.115}] 1.2 [expr {[res_ring rb -1] + 0.115}]
stack 0.7 [res_ring rb -1]
stack 0.7 $yrail
set y [dict get $devices rdet y]
rect m1 0.4 [expr {$y - 0.115}] [expr {[res_ring rdet -1] + 0.1}] [expr {$y + 0.115}]
stack 0.7 $y

# bias power-down
toring offn 0 -1
tocol offn 1 [t1 vn]
gate_drop offn 1 1 -0.9 [t1 enb]
toring offd 0 -1
tocol offd 1 [t1 delay]
gate_drop offd 1 1 -0.9 [t1 enb]
toring kickon 0 -1
tocol kickon 1 [t1 kick]
gate_drop kickon 1 1 -0.9 [t1 eni]
toring offp 0 1
tocol offp 1 [t1 vbp]
gate_drop offp 1 -1 -0.9 [t1 eni]

# bias nmos pair
toring nb 1 -1
bar nb 1 1 2
tocol nb 0 [t1 vn]
drop [gate nb 1] [strip nb 1] [t1 vn]
tocol nb 2 [t1 vbp]

# start-up
tocol kick 0 [t1 kick]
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

# re-arm: gates at vin, rising beside the clamp's vin riser
set xarm [expr {[col clamp 0] - 1.3}]
tocol arm 0 [t1 delay]
toring arm 6 -1
bar arm 1 1 6
drop $xarm [strip arm 1] [t1 vin]

# enable buffer
toring inn 0 -1
tocol inn 1 [t1 enb]
gate_drop inn 1 1 -0.9 [t1 en]
toring bufn 0 -1
tocol bufn 1 [t1 eni]
gate_drop bufn 1 1 -0.9 [t1 enb]
pad inn -1
pad bufn -1
toring inp 0 1
tocol inp 1 [t1 enb]
drop [gate inp 1] [strip inp -1] [t1 en]
toring bufp 0 1
tocol bufp 1 [t1 eni]
gate_drop bufp 1 -1 -0.9 [t1 enb]
pad bufp 1

# mirror, M3 and M4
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

# M5 gain device
# the generator alternates its gate contacts, so both bars are joined on the left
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

# hold, anti-windup clamp and output pull-down
tocol gatehold 0 [t1 vin]
toring gatehold 0 1
tocol gatehold 1 [t1 v2]
gate_drop gatehold 1 -1 -0.9 [t1 ok]
pad gatehold 1
toring v1clamp 0 -1
tocol v1clamp 1 [t1 v1]
gate_drop v1clamp 1 1 -0.9 [t1 okb]
toring pulldown 0 -1
tocol pulldown 1 [t1 vout]
gate_drop pulldown 1 1 -0.9 [t1 enb]

# soft-start switches
tocol tracking 0 [t1 rs]
tocol tracking 1 [t1 fb]
gate_drop tracking 1 1 -0.9 [t1 okb]
stack [col refswitch 0] $ny
gate_drop refswitch 1 1 -0.9 [t1 ok]
set x [col refswitch 1]
lassign [strip_point rss 1 -1] xr0 yr0
via 1 $x [inside refswitch -1]
vwire m2 $x [inside refswitch -1] $yr0 0.3
hwire m2 $yr0 $x $xr0 0.3
via 1 $xr0 $yr0

# input pair
# the upper row is drawn upside down, so that the drains of both rows face each other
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

# sten pull-up
toring pup 0 1
tocol pup 1 [t1 sten]
drop [gate pup 1] [strip pup -1] [t1 delay]

# mirror boost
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

# unit sources
for {set k 0} {$k <= 44} {incr k 2} {toring pu $k 1}
toring pu 1 1
toring pu 43 1
foreach i {1 2 43 44} {tie pu 1 $i}
tocol pu 3 [t3 vbp]
foreach k {5 7} {tocol pu $k [t3 delay]}
foreach k {9 11 13 15 17} {tocol pu $k [t3 tail]}
for {set k 19} {$k <= 41} {incr k 2} {tocol pu $k [t3 v2]}
bar pu -1 3 42
drop [gate pu 3] [strip pu -1] [t3 vbp]

# vin to unit ring
set xv [col pu 14]
via 1 $xv [ring pup 1]
rect m1 [expr {[col pup 1] + 0.3}] [expr {[ring pup 1] - 0.115}] [expr {[col bufp 1] + 0.9}] [expr {[ring pup 1] + 0.115}]
vwire m2 $xv [ring pup 1] [ring pu 1] 0.3

# slew paths
# up and dn go on metal1 and metal2 instead of a channel track, because each femtofarad on
# them delays the pull on the pass gate
proc sense_link {left middle right} {
    set y [strip $middle -1]
    set xg [expr {[col $middle 1] + 1.3}]
    rect m1 [expr {[col $left 1] - 0.1}] [expr {$y - 0.115}] [expr {$xg + 0.1}] [expr {$y + 0.115}]
    via 1 $xg $y
    hwire m2 $y $xg [col $right 0] 0.3
    vwire m2 [col $right 0] $y [inside $right -1] 0.3
    via 1 [col $right 0] [inside $right -1]
}
foreach k {0 2 4} {source_up opui $k [t4 vin]}
foreach k {1 3} {tocol opui $k [t4 od]}
bar opui 1 1 4
drop [gate opui 2] [strip opui 1] [t4 vbp]
source_up ods 0 [t4 vin]
drop [gate ods 1] [strip ods 1] [t4 vbp]
tocol opu 0 [t4 od]
tocol opu 1 [t4 v2]
pad opu 1
drop [expr {[col opu 1] + 0.545}] [ring opu 1] [t4 vin]
sense_link ods opu omirror
toring omirror 1 -1
tocol omirror 2 [t4 o]
bar omirror 1 1 2
drop [gate omirror 1] [strip omirror 1] [t4 o]
tocol obs 0 [t4 o]
source_up obs 1 [t4 vin]
drop [gate obs 1] [strip obs 1] [t4 vbp]
foreach k {0 2 4 6} {toring updi $k -1}
foreach k {1 3 5} {tocol updi $k [t4 ud]}
bar updi 1 1 6
drop [gate updi 2] [strip updi 1] [t4 vn]
toring uds 0 -1
drop [gate uds 1] [strip uds 1] [t4 vn]
tocol upd 0 [t4 ud]
tocol upd 1 [t4 v2]
pad upd 1
sense_link uds upd umirror
source_up umirror 1 [t4 vin]
tocol umirror 2 [t4 u]
bar umirror 1 1 2
drop [gate umirror 1] [strip umirror 1] [t4 u]
tocol ubs 0 [t4 u]
toring ubs 1 -1
drop [gate ubs 1] [strip ubs 1] [t4 vn]

# detector comparator and gain stage
tocol ctail 0 [t4 dtail]
source_up ctail 1 [t4 vin]
drop [gate ctail 1] [strip ctail 1] [t4 vbp]
foreach k {0 1 3 5 7 9 10} {toring cpair $k 1}
drop [col cpair 0] [ring cpair 1] [t4 dtail]
tie cpair -1 1
tie cpair -1 10
foreach k {2 8} {tocol cpair $k [t4 good]}
foreach k {4 6} {tocol cpair $k [t4 mirror]}
bar cpair 1 2 3
bar cpair 1 4 7
bar cpair 1 8 9
drop [gate cpair 2] [strip cpair 1] [t4 vref]
drop [gate cpair 5] [strip cpair 1] [t4 tap]
drop [gate cpair 9] [strip cpair 1] [t4 vref]
tocol cmirror 0 [t4 mirror]
toring cmirror 1 -1
tocol cmirror 2 [t4 good]
bar cmirror 1 1 2
drop [gate cmirror 1] [strip cmirror 1] [t4 mirror]
tocol gainn 0 [t4 low]
toring gainn 1 -1
drop [gate gainn 1] [strip gainn 1] [t4 good]
tocol gainp 0 [t4 low]
source_up gainp 1 [t4 vin]
drop [gate gainp 1] [strip gainp 1] [t4 vbp]

# ok = not (low or sten or enb)
source_up norp 0 [t4 vin]
tocol norp 3 [t4 ok]
set xlow [expr {[dict get $devices norp x] - 1.8}]
set xenb [expr {[dict get $devices norp x] + 1.8}]
gate_drop norp 1 -1 [expr {$xlow - [gate norp 1]}] [t4 low]
drop [gate norp 2] [strip norp 1] [t4 sten]
gate_drop norp 3 -1 [expr {$xenb - [gate norp 3]}] [t4 enb]
foreach {name drain input} {nor1 ok low nor2 ok sten nor3 ok enb invn okb ok} {
    toring $name 0 -1
    tocol $name 1 [t4 $drain]
    gate_drop $name 1 1 -0.9 [t4 $input]
    pad $name -1
}
tocol invp 0 [t4 okb]
toring invp 1 1
drop [expr {[col invp 1] + 0.545}] [ring invp 1] [t4 vin]
gate_drop invp 1 1 -0.9 [t4 ok]
pad invp -1

# detector divider
dummy rdet 0
dummy rdet 18
for {set i 1} {$i < 17} {incr i} {
    link rdet $i [expr {$i + 1}] [expr {$i % 2 ? 1 : -1}]
}
link rdet 17 17 1
lassign [strip_point rdet 1 -1] x y
drop $x $y [t4 vin]
set xtap [expr {[lindex [strip_point rdet 9 1] 0] - 0.35}]
set xfoot [expr {[lindex [strip_point rdet 17 1] 0] + 0.35}]
lassign [strip_point rdet 9 1] x y9
lassign [strip_point rdet 10 1] x y10
drop $xtap [expr {($y9 + $y10)/2.0}] [t4 tap]
lassign [strip_point rdet 17 1] x y
drop $xfoot $y [t4 foot]

# hysteresis half unit
# the half unit's ring reaches vss through the top of the soft-start resistor's ring
dummy rdh 0
dummy rdh 2
lassign [strip_point rdh 1 1] xhalf y
drop $xhalf $y [t4 foot]
lassign [strip_point rdh 1 -1] xfoot2 y
drop $xfoot2 $y [t4 foot2]
rect m1 [res_ring rdh 1] [expr {[res_ring rss 1] - 0.2}] [strip_x rss 0] [expr {[res_ring rss 1] + 0.2}]
tocol hys 0 [t4 foot2]
tocol hys 1 [t4 foot]
gate_drop hys 1 1 -0.9 [t4 okb]

# foot switch
toring foot 0 -1
tocol foot 1 [t4 foot2]
gate_drop foot 1 1 -0.9 [t4 eni]

# channel tracks
track [t1 x] [col mir 2] $trunk_x(x)
track [t1 v1] [col mir 4] $trunk_x(v1)
track [t1 v2] [col m5 1] $trunk_x(v2)
track [t1 vout] [col m7 1] $trunk_x(vout)
track [t1 sten] [gate kick 1] $upper_x(sten)
track [t1 delay] [col arm 0] [col clamp 1]
track [t1 vin] $xarm $trunk_x(vin)
track [t1 rs] [gate pa 5] [col tracking 0]
track [t1 fb] [gate pa 2] [col tracking 1]
track [t1 vn] [col offn 1] $upper_x(vn)
track [t1 vbp] [col nb 2] $upper_x(vbp)
track [t1 eni] [expr {[gate kickon 1] - 0.9}] $upper_x(eni)
track [t1 enb] [expr {[gate offn 1] - 0.9}] $upper_x(enb)
track [t1 kick] [col kickon 1] [col kick 0]
track [t1 en] [gate inp 1] $trunk_x(en)
track [t1 okb] [expr {[gate v1clamp 1] - 0.9}] $upper_x(okb)
track [t1 ok] [expr {[gate gatehold 1] - 0.9}] $upper_x(ok)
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
track [t3 tail] [col pu 9] $trunk_x(tail)
track [t3 v2] [col pu 19] $trunk_x(v2)
track [t3 vbp] [gate pu 3] $trunk_x(vbp)
track [t3 delay] [col pu 5] $trunk_x(delay)

# channel 4 tracks
array set plate_x [list o [expr {[lindex [cap_bottom co] 0] - 1.2}] u [expr {[dict get $devices cu x] - 4.0}] \
    tap [dict get $devices cdet x]]
track [t4 od] [col opui 1] [col opu 0]
track [t4 ud] [col updi 1] [col upd 0]
track [t4 o] [gate omirror 1] [col obs 0] $plate_x(o)
track [t4 u] [gate umirror 1] [col ubs 0] $plate_x(u)
track [t4 dtail] [col ctail 0] [col cpair 0]
track [t4 mirror] [col cpair 4] [gate cmirror 1]
track [t4 low] [col gainn 0] $xlow [expr {[gate nor1 1] - 0.9}]
track [t4 foot] $xhalf $xfoot [col hys 1]
track [t4 foot2] $xfoot2 [col foot 1] [col hys 0]
track [t4 vref] [gate cpair 2] $upper_x(vref)
track [t4 okb] $upper_x(okb) [col invp 0] [expr {[gate hys 1] - 0.9}]
track [t4 good] [col cpair 2] [gate gainn 1]
track [t4 ok] [col norp 3] $upper_x(ok) [expr {[gate invp 1] - 0.9}]
track [t4 tap] [gate cpair 5] $xtap
track [t4 v2] [col opu 1] [col upd 1] $trunk_x(v2)
track [t4 sten] [gate norp 2] $upper_x(sten) [expr {[gate nor2 1] - 0.9}]
track [t4 vn] [gate ubs 1] [gate updi 2] $upper_x(vn)
track [t4 eni] $upper_x(eni) [expr {[gate foot 1] - 0.9}]
track [t4 vbp] [gate opui 2] [gate gainp 1] $upper_x(vbp)
track [t4 enb] $xenb $upper_x(enb) [expr {[gate nor3 1] - 0.9}]
track [t4 vin] [col opui 0] [lindex [strip_point rdet 1 -1] 0] [expr {[col invp 1] + 0.545}]

# trunks and taps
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
trunk_taps v2 [t1 v2] [t3 v2] [t4 v2]
trunk_taps fb [t1 fb] [t2 fb]
trunk_taps rs [t1 rs] [t2 rs]
trunk_taps vin [t1 vin] [t3 vin] [t4 vin]
trunk_taps vout [t1 vout]
trunk_taps en [t1 en]
foreach net [array names upper_x] {
    set x $upper_x($net)
    if {$net eq "vref"} {
        trunk $x 0.6 [t4 $net]
    } else {
        trunk $x [t1 $net] [t4 $net]
        tap3 $x [t1 $net]
    }
    tap3 $x [t4 $net]
}

# bias resistor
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

# nulling resistor Rm1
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

# soft-start resistor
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

# Cm2 and Cm1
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

# soft-start capacitor
# the gap to the delay capacitor's bottom plate is filled whole, because a narrow bridge
# between two large plates breaks the wide-metal3 spacing rule
set yrs 85.0
trunk_taps rs $yrs [t2 rs]
hwire m3 $yrs 58.0 $trunk_x(rs)
via 3 58.0 $yrs
vwire m4 58.0 $yrs [expr {[lindex [cap_top css1] 1] + 1.0}] 0.5
lassign [cap_bottom cd] -> y1 x1 y2
lassign [cap_bottom css1] x2
rect m3 [expr {$x1 - 0.2}] $y1 [expr {$x2 + 0.2}] $y2
hwire m3 101.5 0.7 [expr {[lindex [cap_bottom cd] 0] + 0.5}] 1.0
via 3 0.7 101.5

# delay capacitor
set yd 86.0
set xd [expr {[dict get $devices cd x] + 5.0}]
trunk $trunk_x(delay) [t3 delay] $yd
hwire m4 $yd $xd $trunk_x(delay) 0.5
vwire m4 $xd $yd [expr {[lindex [cap_top cd] 1] + 1.0}] 0.5

# slew capacitors
set yvout 86.0
set x [dict get $devices co x]
trunk_taps vout [t1 vout] $yvout
hwire m3 $yvout $x $trunk_x(vout)
via 3 $x $yvout
vwire m4 $x $yvout [expr {[lindex [cap_top co] 1] + 1.0}] 0.5
vwire m4 $x [expr {[lindex [cap_top co] 3] - 1.0}] [expr {[lindex [cap_top cu] 1] + 1.0}] 0.5
set x $plate_x(o)
set y [dict get $devices co y]
rect m3 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {[lindex [cap_bottom co] 0] + 0.2}] [expr {$y + 0.4}]
via 3 $x $y
trunk $x $y [t4 o]
tap3 $x [t4 o]
set x $plate_x(u)
set y [lindex [cap_bottom cu] 3]
rect m3 [expr {$x - 0.4}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 1.3}]
via 3 $x [expr {$y + 0.9}]
trunk $x [expr {$y + 0.9}] [t4 u]
tap3 $x [t4 u]

# detector capacitor
set yvin 87.0
set x $plate_x(tap)
trunk_taps vin $yvin
hwire m3 $yvin $x $trunk_x(vin)
via 3 $x $yvin
vwire m4 $x $yvin [expr {[lindex [cap_top cdet] 1] + 1.0}] 0.5
set y [lindex [cap_bottom cdet] 3]
rect m3 [expr {$x - 0.4}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 1.3}]
via 3 $x [expr {$y + 0.9}]
trunk $x [expr {$y + 0.9}] [t4 tap]
tap3 $x [t4 tap]

# unit ring to vin trunk
set yp [ring pu 1]
set xp [col pu 42]
stack $xp $yp 2
hwire m3 $yp $xp $trunk_x(vin)
trunk_taps vin $yp [t1 vin]

# cell ports
foreach net {vin fb v2 vout en} {
    trunk $trunk_x($net) 0.6 [t1 $net]
}
proc pin {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}
pin vin metal4 $trunk_x(vin) 0.8
pin vref metal4 $upper_x(vref) 0.8
pin en metal4 $trunk_x(en) 0.8
pin fb metal4 $trunk_x(fb) 0.8
pin cm metal3 146.0 28.0
pin v2 metal4 $trunk_x(v2) 0.8
pin vout metal4 $trunk_x(vout) 0.8
pin vss metal1 80.0 0.9
set index 1
foreach name {vin vref en fb cm v2 vout vss} {
    select clear
    box [format %.3fum 0] 0 0 0
    findlabel $name
    port make $index
    incr index
}

# labels that the benches read
pin v1 metal3 [expr {$trunk_x(v1) - 2.0}] [t1 v1]
pin x metal3 [expr {$trunk_x(x) - 2.0}] [t1 x]
pin n1 metal3 [strip_x rm 1] 50.0
pin rs metal3 [expr {$trunk_x(rs) - 2.0}] [t1 rs]
pin sten metal3 [expr {[gate kick 1] + 2.0}] [t1 sten]
pin vbp metal3 [expr {$trunk_x(vbp) - 2.0}] [t1 vbp]
pin tail metal3 [expr {$trunk_x(tail) + 2.0}] [tm tail]
pin ok metal3 [expr {$upper_x(ok) - 1.5}] [t1 ok]
pin okb metal3 [expr {$upper_x(okb) - 1.5}] [t1 okb]

select top cell
save wacrail_core
gds write wacrail_core
quit -noprompt
