namespace eval regbench {
    namespace export copy short drive
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc regbench::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# one regulator copy, loop held open at fb unless the caller closes it. The loop is
# closed at DC through lhold, an inductor rather than a large resistor, because gmin
# stepping pulls a node held through 1 gohm to ground and opens the loop there. Each
# copy takes the operating point of one regulating copy as its first guess (see seed)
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
xreg$s vin$s vref$s en$s fb$s fbd$s $cm v2$s $out vout$s 0 wacrail_open
rload$s vout$s 0 {1.2/iload}
cload$s vout$s 0 {cload}
"
    append text [nodesets $s]
    if {!$opt(closed)} {
        append text "lhold$s fbd$s fb$s 1t\nchold$s fb$s hold$s 1\n"
        if {$opt(fbdrive)} {
            append text "vhold$s hold$s 0 dc 0 ac 1\n"
        } else {
            append text "vhold$s hold$s 0 0\n"
        }
    }
    return $text
}

# The operating point of one closed, regulating copy at the deck's corner and load,
# kept as the first guess of every copy. Without it, gmin and source stepping on the
# decks of many copies passed the detector's hysteresis and the start-up latch through
# more than one state and failed with every leaf extracted, and the transient operating
# point that ngspice then takes ends 10 us after power-up, before the output settles.
namespace eval regbench {
    variable seed [dict create]
}

proc regbench::seed {header netlist work iload cload} {
    variable seed
    set seed [dict create]
    set text "wacrail operating-point seed\n.include $header\n[netlist $netlist]"
    append text ".param iload=$iload cload=$cload\n[solver].options itl1=5000\nvrefsrc refsrc 0 0.6\n"
    append text [copy z closed 1] "vclosez fbdz fbz 0\n"
    append text ".nodeset v(voutz)=1.2 v(fbz)=0.6 v(fbdz)=0.6\n"
    append text ".control\nset num_threads=1\nop\nprint all > seed.txt\nquit 0\n.endc\n.end\n"
    set deckfile [file join $work seed.sp]
    set channel [open $deckfile w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $work
    file delete -force seed.txt
    set failed [catch {simulate $deckfile} message]
    cd $here
    if {$failed} {
        error "seed: $message"
    }
    set channel [open [file join $work seed.txt]]
    set lines [split [read $channel] "\n"]
    close $channel
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> node value] || ![string is double -strict $value]} {
            error "seed: unread line in seed.txt: $line"
        }
        # node voltages of the copy's own nodes only
        if {[string match *#* $node]} {
            continue
        }
        if {[regexp {^xregz\.(.+)$} $node -> inner]} {
            dict set seed "xreg@.$inner" $value
        } elseif {[regexp {^(fb|fbd|v2|vout)z$} $node -> top]} {
            dict set seed "$top@" $value
        }
    }
    if {![dict exists $seed xreg@.xcore.ok] || ![dict exists $seed vout@]} {
        error "seed: seed.txt holds no node of the copy"
    }
}

# the seed's node voltages as the first guess of copy s, or the regulating state of the
# detector and the start-up latch when no seed was taken
proc regbench::nodesets {s} {
    variable seed
    if {[dict size $seed] == 0} {
        return ".nodeset v(xreg$s.xcore.ok)={vdd} v(xreg$s.xcore.okb)=0 v(xreg$s.xcore.sten)=0\n"
    }
    set text ""
    set line ".nodeset"
    dict for {node value} $seed {
        append line " v([string map [list @ $s] $node])=$value"
        if {[string length $line] > 200} {
            append text $line "\n"
            set line ".nodeset"
        }
    }
    if {$line ne ".nodeset"} {
        append text $line "\n"
    }
    return $text
}

# the leaves, as signoff gives them, and the open top that joins them
proc regbench::netlist {netlist} {
    variable root
    return ".include $netlist\n.include [file join $root ip wacrail_open.sp]\n"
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
    append text [copy c fbdrive 1] [short c xregc.xcore.v1]

    # gm2: v1 driven, v2 shorted
    append text [copy d] [drive d xregd.xcore.v1] [short d v2d]

    # gm3: v2 driven, vout shorted
    append text [copy e] [drive e v2e] [short e voute]

    # gmfb, gm7 and Cx: x driven, v1 and vout shorted
    append text [copy f] [drive f xregf.xcore.x] [short f1 xregf.xcore.v1] [short f2 voutf]

    # Rm1 and Cm1: n1 driven, v1 and v2 shorted
    append text [copy g] [drive g xregg.xcore.n1] [short g1 xregg.xcore.v1] [short g2 v2g]

    # Cm2: cm driven, x shorted
    append text [copy h cmport cmh] "lcmh cmh vouth 1t\n" [drive h cmh] [short h xregh.xcore.x]

    # C2: v2 driven, v1 and vout shorted
    append text [copy i] [drive i v2i] [short i1 xregi.xcore.v1] [short i2 vouti]
    return $text
}

# control lines that turn copies b to i into the stage vectors, after an ac sweep
proc regbench::stage_vectors {} {
    return {
let a1 = v(xregb.xcore.v1)/v(fbb)
let a2 = v(v2b)/v(xregb.xcore.v1)
let a3 = v(voutb)/v(v2b)
let beta = v(fbdb)/v(voutb)
let gm1 = -i(vshc)/v(fbc)
let gm2 = -i(vshd)/v(xregd.xcore.v1)
let gm3 = -i(vshe)/v(v2e)
let yx = -i(vdrf)/v(xregf.xcore.x)
let gm7 = -i(vshf2)/v(xregf.xcore.x)
let yn1 = -i(vdrg)/v(xregg.xcore.n1)
let ycm = -i(vdrh)/v(cmh)
let yv2 = -i(vdri)/v(v2i)
}
}

# runs one deck in its own folder; a failed run, an error in the log or a transient
# operating point (the state 10 us after power-up, not a solution) raises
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
    if {[regexp -line {^.*Transient op started.*$} $text line]} {
        error "the operating point of [file tail $deckfile] did not converge: $line"
    }
    return $text
}
