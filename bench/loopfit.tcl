#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts handterms.tcl]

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

set stages [loopgain::read_wrdata stages.txt 12]
set vectors [dict create]
foreach name [dict get $stages names] vector [dict get $stages vectors] {
    dict set vectors $name $vector
}
set figures [handterms::figures [dict get $stages freq] $vectors]
set hand [handterms::derive $figures $cload]

set loopdata [loopgain::read_wrdata loop.txt 2]
set loopfreq [dict get $loopdata freq]

# loop gain and its fit over the band up to 30 f_u
lassign [dict get $loopdata vectors] tv ti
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

set fitted [handterms::fitted $fit $ugf]
set comparison [handterms::compare $fitted $hand]

# report
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
foreach term $handterms::terms {
    puts [format "fit_%s = %.6g" $term [dict get $fitted $term]]
    puts [format "hand_%s = %.6g" $term [dict get $hand $term]]
}
puts [format "fit_err_db = %.6g" [dict get $errors db]]
puts [format "fit_err_deg = %.6g" [dict get $errors deg]]
puts "fit_rhp_roots = [dict get $comparison rhp_roots]"
puts [format "hand_ratio = %.6g" [dict get $comparison ratio]]
