namespace eval regbench {
    namespace export copy short drive
}

proc regbench::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# one regulator copy, loop held open at fb unless the caller closes it
proc regbench::copy {name args} {
    array set opt {fbdrive 0 cmport "" closed 0 outport ""}
    array set opt $args
    set s $name
    set cm [expr {$opt(cmport) eq "" ? "vout$s" : $opt(cmport)}]
    set out [expr {$opt(outport) eq "" ? "vout$s" : $opt(outport)}]
    set text "
vsup$s sup$s 0 {vdd}
rsup$s sup$s vin$s 0.5
rref$s refsrc vref$s 1k
ren$s vin$s en$s 100k
xcore$s vin$s vref$s en$s fb$s $cm v2$s $out 0 wacrail_core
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

# The decks of many copies solve about twice as fast with KLU. None of them runs a
# noise analysis, which KLU would spoil.
proc regbench::solver {} {
    return ".options klu\n"
}

# AC short of a node, with its current read through a 0 V source
proc regbench::short {tag node} {
    return "vsh$tag $node sh$tag 0\ncsh$tag sh$tag 0 1\n"
}

# AC drive of a node through a large capacitor, which leaves its DC level alone
proc regbench::drive {tag node} {
    return "vdr$tag dr$tag 0 dc 0 ac 1\ncdr$tag dr$tag $node 1\n"
}

# Copies b to i measure the stage figures that handterms::figures reads: the
# gains with the loop open, each transconductance into a shorted output, and
# the admittances of x, n1, cm and v2.
proc regbench::stage_copies {} {
    set text ""

    # stage gains: fb driven, loop open
    append text [copy b fbdrive 1]

    # gm1: v1 shorted
    append text [copy c fbdrive 1] [short c xcorec.v1]

    # gm2: v1 driven, v2 shorted
    append text [copy d] [drive d xcored.v1] [short d v2d]

    # gm3: v2 driven, vout shorted
    append text [copy e] [drive e v2e] [short e voute]

    # gmfb, gm7 and Cx: x driven, v1 and vout shorted
    append text [copy f] [drive f xcoref.x] [short f1 xcoref.v1] [short f2 voutf]

    # Rm1 and Cm1: n1 driven, v1 and v2 shorted
    append text [copy g] [drive g xcoreg.n1] [short g1 xcoreg.v1] [short g2 v2g]

    # Cm2: cm driven, x shorted
    append text [copy h cmport cmh] "rcmh cmh vouth 1g\n" [drive h cmh] [short h xcoreh.x]

    # C2: v2 driven, v1 and vout shorted
    append text [copy i] [drive i v2i] [short i1 xcorei.v1] [short i2 vouti]
    return $text
}

# control lines that turn copies b to i into the stage vectors, after an ac sweep
proc regbench::stage_vectors {} {
    return {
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
}
}

# runs one deck in its own folder; a failed run or an error in the log raises
proc regbench::simulate {deckfile} {
    set log [file rootname $deckfile].log
    if {[catch {exec ngspice -b $deckfile >& $log} message]} {
        error "ngspice failed on [file tail $deckfile]: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|singular matrix|Timestep too small).*$} $text line]} {
        error "ngspice reported on [file tail $deckfile]: $line"
    }
    return $text
}
