#!/usr/bin/env tclsh
# Loop gain fitted to three poles and two zeros, against the terms derived by
# hand for this circuit from the small-signal figures of each stage.
#
#   A0    = beta A1 A2 A3, with Ak = gmk Rk
#   w_u   = beta gm1 / Cm2
#   w_p1  = w_u / A0
#   w_n^2 = gm2 gm3 Cm2 / (CL' Cm1 C2), CL' = CL + Cm2 (1 + gm7/gmfb)
#   w_za  = 2 gmfb / (Cm2 + Cx)
#   w_zb  = 1 / (Cm1 (Rm1 - 1/gm2))
#
# gm1 is the pair with its mirror into v1, gm2 is M5, gm3 the pass device,
# gmfb the mirror diode at x and gm7 the feedforward device.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loopgain.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "loopfit: $name is not set"
    }
    return $::env($name)
}

set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set work [need SIGNOFF_DIR]
set iload [need SIGNOFF_ILOAD]
set cload [need SIGNOFF_CLOAD]

# one regulator copy, loop held open at fb unless told otherwise
proc copy {name args} {
    array set opt {fbdrive 0 cmport "" closed 0}
    array set opt $args
    set s $name
    set cm [expr {$opt(cmport) eq "" ? "vout$s" : $opt(cmport)}]
    set text "
vsup$s sup$s 0 {vdd}
rsup$s sup$s vin$s 0.5
rref$s refsrc vref$s 1k
xcore$s vin$s vref$s fb$s $cm v2$s vout$s 0 wacrail_core
xpass$s vin$s v2$s vout$s wacrail_pass
xdiv$s vout$s fbd$s 0 wacrail_div
rload$s vout$s 0 {1.2/iload}
cload$s vout$s 0 {cload}
"
    if {!$opt(closed)} {
        append text "rhold$s fbd$s fb$s 1g\nchold$s fb$s hold$s 1\n"
        if {$opt(fbdrive)} {
            append text "vhold$s hold$s 0 dc 0 ac 1\n"
        } else {
            append text "vhold$s hold$s 0 0\n"
        }
    }
    return $text
}

# AC short of a node, with its current read through a 0 V source
proc short {tag node} {
    return "vsh$tag $node sh$tag 0\ncsh$tag sh$tag 0 1\n"
}

# AC drive of a node through a large capacitor, which leaves its DC level alone
proc drive {tag node} {
    return "vdr$tag dr$tag 0 dc 0 ac 1\ncdr$tag dr$tag $node 1\n"
}

set deck "wacrail loop fit\n.include $header\n.include $netlist\n"
append deck ".param iload=$iload cload=$cload\n"
append deck "vrefsrc refsrc 0 0.6\n"

# closed loop, Middlebrook break at fb
append deck [copy a closed 1]
append deck "vinja fba fbda dc 0 ac 1\niinja 0 fba dc 0 ac 0\n"

# stage gains: fb driven, loop open
append deck [copy b fbdrive 1]

# gm1: v1 shorted
append deck [copy c fbdrive 1] [short c xcorec.v1]

# gm2: v1 driven, v2 shorted
append deck [copy d] [drive d xcored.v1] [short d v2d]

# gm3: v2 driven, vout shorted
append deck [copy e] [drive e v2e] [short e voute]

# gmfb, gm7 and Cx: x driven, v1 and vout shorted
append deck [copy f] [drive f xcoref.x] [short f1 xcoref.v1] [short f2 voutf]

# Rm1 and Cm1: n1 driven, v1 and v2 shorted
append deck [copy g] [drive g xcoreg.n1] [short g1 xcoreg.v1] [short g2 v2g]

# Cm2: cm driven, x shorted
append deck [copy h cmport cmh] "rcmh cmh vouth 1g\n" [drive h cmh] [short h xcoreh.x]

# C2: v2 driven, v1 and vout shorted
append deck [copy i] [drive i v2i] [short i1 xcorei.v1] [short i2 vouti]

append deck {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 10m 1g
let tv = -v(fbda)/v(fba)
let a1 = v(xcoreb.v1)/v(fbb)
let a2 = v(v2b)/v(xcoreb.v1)
let a3 = v(voutb)/v(v2b)
let beta = v(fbdb)/v(voutb)
let gm1 = -i(vshc)/v(fbc)
let gm2 = -i(vshd)/v(xcored.v1)
let gm3 = -i(vshe)/v(v2e)
let yx = -i(vdrf)/v(xcoref.x)
let gm7 = -i(vshf2)/v(xcoref.x)
let yn1 = -i(vdrg)/v(xcoreg.n1)
let ycm = -i(vdrh)/v(cmh)
let yv2 = -i(vdri)/v(v2i)
wrdata stages.txt a1 a2 a3 beta gm1 gm2 gm3 yx gm7 yn1 ycm yv2
alter @vinja[acmag]=0
alter @iinja[acmag]=1
ac dec 20 10m 1g
let ti = i(vinja)/(1 - i(vinja))
wrdata loop.txt ac1.tv ti
quit 0
.endc
.end
}

set deckfile [file join $work loopfit.sp]
set channel [open $deckfile w]
puts $channel $deck
close $channel

# simulate
cd $work
set log [file join $work loopfit.log]
file delete -force stages.txt loop.txt
if {[catch {exec ngspice -b $deckfile >& $log} message]} {
    puts stderr "loopfit: ngspice failed: $message (see $log)"
    exit 1
}
set channel [open $log]
set text [read $channel]
close $channel
if {[regexp -line {^.*(Error|error:|singular matrix|Timestep too small).*$} $text line]} {
    puts stderr "loopfit: ngspice reported: $line"
    exit 1
}

set names {a1 a2 a3 beta gm1 gm2 gm3 yx gm7 yn1 ycm yv2}
set stages [loopgain::read_wrdata stages.txt [llength $names]]
set freq [dict get $stages freq]
set columns [dict get $stages vectors]
set loopdata [loopgain::read_wrdata loop.txt 2]
set loopfreq [dict get $loopdata freq]
set loopcolumns [dict get $loopdata vectors]

# small-signal figures: low-frequency values at 1 Hz, capacitances at 100 kHz
proc at {freq values target} {
    set best 0
    set distance Inf
    set index 0
    foreach f $freq {
        set d [expr {abs(log($f/$target))}]
        if {$d < $distance} {
            set distance $d
            set best $index
        }
        incr index
    }
    list [lindex $freq $best] [lindex $values $best]
}

foreach name $names column $columns {
    set series($name) $column
}
foreach name {a1 a2 a3 beta gm1 gm2 gm3 gm7} {
    lassign [at $freq $series($name) 1.0] f value
    set fig($name) [expr {abs([lindex $value 0])}]
}
lassign [at $freq $series(yx) 1.0] f value
set fig(gmfb) [lindex $value 0]
lassign [at $freq $series(yn1) 1.0] f value
set fig(rm1) [expr {1.0/[lindex $value 0]}]

set pi [expr {acos(-1.0)}]
lassign [at $freq $series(yn1) 1e5] f value
set fig(cm1) [expr {[lindex $value 1]/(2*$pi*$f)}]
lassign [at $freq $series(ycm) 1e5] f value
set fig(cm2) [expr {[lindex $value 1]/(2*$pi*$f)}]
lassign [at $freq $series(yx) 1e5] f value
set fig(cx) [expr {[lindex $value 1]/(2*$pi*$f) - $fig(cm2)}]

# C2 less the Cm1 branch, which reaches ground through the v1 short
lassign [at $freq $series(yv2) 1e6] f value
set w [expr {2*$pi*$f}]
set zm1 [list $fig(rm1) [expr {-1.0/($w*$fig(cm1))}]]
set ym1 [loopgain::cdiv {1.0 0.0} $zm1]
set fig(c2) [expr {([lindex $value 1] - [lindex $ym1 1])/$w}]

foreach name [lsort [array names fig]] {
    if {![string is double -strict $fig($name)] || $fig($name) <= 0.0} {
        puts stderr "loopfit: small-signal figure $name is $fig($name)"
        exit 1
    }
}

# hand terms
set a0_hand [expr {$fig(beta)*$fig(a1)*$fig(a2)*$fig(a3)}]
set wu_hand [expr {$fig(beta)*$fig(gm1)/$fig(cm2)}]
set cl_eff [expr {$cload + $fig(cm2)*(1.0 + $fig(gm7)/$fig(gmfb))}]
set wn_hand [expr {sqrt($fig(gm2)*$fig(gm3)*$fig(cm2)/($cl_eff*$fig(cm1)*$fig(c2)))}]
set wza_hand [expr {2.0*$fig(gmfb)/($fig(cm2) + $fig(cx))}]
set rm1_excess [expr {$fig(rm1) - 1.0/$fig(gm2)}]
set wzb_hand [expr {1.0/($fig(cm1)*$rm1_excess)}]
set hand(a0) $a0_hand
set hand(fu_hz) [expr {$wu_hand/(2*$pi)}]
set hand(fp1_hz) [expr {$hand(fu_hz)/$a0_hand}]
set hand(fn_hz) [expr {$wn_hand/(2*$pi)}]
set hand(fz_low_hz) [expr {min($wza_hand, $wzb_hand)/(2*$pi)}]
set hand(fz_high_hz) [expr {max($wza_hand, $wzb_hand)/(2*$pi)}]

# loop gain and its fit over the band up to 30 f_u
lassign $loopcolumns tv ti
set loop [loopgain::middlebrook $tv $ti]
set margin [loopgain::phase_margin $loopfreq $loop]
set ugf [dict get $margin ugf_hz]
set band_freq {}
set band_loop {}
foreach f $loopfreq t $loop {
    if {$f <= 30.0*$ugf} {
        lappend band_freq $f
        lappend band_loop $t
    }
}
set fit [loopgain::fit $band_freq $band_loop]
set errors [loopgain::fit_errors $band_freq $band_loop [dict get $fit curve] $ugf]

set fitted(a0) [dict get $fit a0]
set fitted(fu_hz) $ugf
set fitted(fp1_hz) [dict get $fit fp1_hz]
if {[dict get $fit poles] eq "complex"} {
    set fitted(fn_hz) [dict get $fit fn_hz]
} else {
    set fitted(fn_hz) [expr {sqrt([dict get $fit fp2_hz]*[dict get $fit fp3_hz])}]
}
if {[dict get $fit zeros] eq "complex"} {
    set fitted(fz_low_hz) [dict get $fit fz_hz]
    set fitted(fz_high_hz) [dict get $fit fz_hz]
} else {
    set fitted(fz_low_hz) [dict get $fit fz1_hz]
    set fitted(fz_high_hz) [dict get $fit fz2_hz]
}

# report
foreach name [lsort [array names fig]] {
    puts [format "%s = %.6g" $name $fig($name)]
}
foreach term {a0 fp1_hz fu_hz fn_hz fz_low_hz fz_high_hz} {
    puts [format "fit_%s = %.6g" $term $fitted($term)]
    puts [format "hand_%s = %.6g" $term $hand($term)]
}
puts [format "fit_err_db = %.6g" [dict get $errors db]]
puts [format "fit_err_deg = %.6g" [dict get $errors deg]]

# a fitted root in the right half plane is counted here and compared by size
set pairs {}
set rhp 0
foreach term {a0 fp1_hz fu_hz fn_hz fz_low_hz fz_high_hz} {
    if {$fitted($term) < 0} {
        incr rhp
    }
    lappend pairs [list [expr {abs($fitted($term))}] $hand($term)]
}
puts "fit_rhp_roots = $rhp"
puts [format "hand_ratio = %.6g" [loopgain::worst_ratio $pairs]]
