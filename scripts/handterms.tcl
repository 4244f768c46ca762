source [file join [file dirname [file normalize [info script]]] loopgain.tcl]

namespace eval handterms {
    variable pi [expr {acos(-1.0)}]
    variable gains {a1 a2 a3 beta gm1 gm2 gm3 gm7}
    variable admittances {yx yn1 ycm yv2}
    variable terms {a0 fp1_hz fu_hz fn_hz fz_low_hz fz_high_hz}
}

# index of the sweep point nearest a frequency, on a log scale
proc handterms::nearest {freq target} {
    if {[llength $freq] == 0} {
        error "handterms: empty sweep"
    }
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
    return $best
}

# Takes the stage sweep as a dict of complex vectors by name. Gains and
# transconductances are read at low_hz, capacitances at cap_hz, and the
# capacitance at v2 at c2_hz, where the Cm1 branch that reaches ground through
# the v1 short is taken off.
proc handterms::figures {freq vectors {low_hz 1.0} {cap_hz 1e5} {c2_hz 1e6}} {
    variable pi
    variable gains
    variable admittances
    foreach name [concat $gains $admittances] {
        if {![dict exists $vectors $name]} {
            error "handterms: the sweep has no vector $name"
        }
        if {[llength [dict get $vectors $name]] != [llength $freq]} {
            error "handterms: vector $name does not match the sweep"
        }
    }
    set low [nearest $freq $low_hz]
    set cap [nearest $freq $cap_hz]
    set high [nearest $freq $c2_hz]

    foreach name $gains {
        dict set result $name [expr {abs([lindex [dict get $vectors $name] $low 0])}]
    }
    dict set result gmfb [lindex [dict get $vectors yx] $low 0]
    dict set result rm1 [expr {1.0/[lindex [dict get $vectors yn1] $low 0]}]

    set w [expr {2*$pi*[lindex $freq $cap]}]
    dict set result cm1 [expr {[lindex [dict get $vectors yn1] $cap 1]/$w}]
    dict set result cm2 [expr {[lindex [dict get $vectors ycm] $cap 1]/$w}]
    dict set result cx [expr {[lindex [dict get $vectors yx] $cap 1]/$w - [dict get $result cm2]}]

    set w [expr {2*$pi*[lindex $freq $high]}]
    set zm1 [list [dict get $result rm1] [expr {-1.0/($w*[dict get $result cm1])}]]
    set ym1 [loopgain::cdiv {1.0 0.0} $zm1]
    dict set result c2 [expr {([lindex [dict get $vectors yv2] $high 1] - [lindex $ym1 1])/$w}]

    dict for {name value} $result {
        if {![string is double -strict $value] || $value <= 0.0} {
            error "handterms: figure $name is $value"
        }
    }
    return $result
}

# hand terms of this circuit
#
#   A0    = beta A1 A2 A3, with Ak = gmk Rk
#   w_u   = beta gm1 / (Cm2 + Cm1/A3)
#   w_p1  = w_u / A0
#   w_n^2 = 1/b2, b2 = Cm1 [C2 (CL + Cm2 (1 + k))/gm2 + (CL (Cm2 + Cx) + Cm2 Cx)/gmfb]
#                      / (Cm2 gm3 + Cm1 gm3/A3)
#   w_za  = 2 gmfb / (Cm2 + Cx)
#   w_zb  = 1 / (Cm1 (Rm1 - 1/gm2))
#
# gm1 is the pair with its mirror into v1, gm2 is M5, gm3 the pass device,
# gmfb the mirror diode at x and k = gm7/gmfb the feedforward ratio. The
# terms come from the node equations of x, v1, v2 and vout with the
# capacitance at v1 left out. Cm1 across stage 2 loads the outer Miller loop
# by Cm1/A3, which lowers w_u. The x node sets most of b2, so the pole pair
# lies near sqrt(w_x gm3 Cm2 / (CL Cm1)), w_x = gmfb/(Cm2 + Cx); the mirror
# puts its zero at 2 w_x, where the half of the pair's current that bypasses
# x catches up.
proc handterms::derive {figures cload} {
    variable pi
    dict with figures {}
    if {$rm1 <= 1.0/$gm2} {
        error "handterms: Rm1 of $rm1 Ohm is not above 1/gm2, so its zero is not in the left half plane"
    }
    set k [expr {$gm7/$gmfb}]
    set a0 [expr {$beta*$a1*$a2*$a3}]
    set wu [expr {$beta*$gm1/($cm2 + $cm1/$a3)}]
    set stage2 [expr {$c2*($cload + $cm2*(1.0 + $k))/$gm2}]
    set xnode [expr {($cload*($cm2 + $cx) + $cm2*$cx)/$gmfb}]
    set b2 [expr {$cm1*($stage2 + $xnode)/($cm2*$gm3 + $cm1*$gm3/$a3)}]
    set wn [expr {1.0/sqrt($b2)}]
    set wza [expr {2.0*$gmfb/($cm2 + $cx)}]
    set wzb [expr {1.0/($cm1*($rm1 - 1.0/$gm2))}]
    dict create a0 $a0 \
        fu_hz [expr {$wu/(2*$pi)}] \
        fp1_hz [expr {$wu/(2*$pi*$a0)}] \
        fn_hz [expr {$wn/(2*$pi)}] \
        fz_low_hz [expr {min($wza, $wzb)/(2*$pi)}] \
        fz_high_hz [expr {max($wza, $wzb)/(2*$pi)}]
}

# The fit's terms in the same form. Two real non-dominant poles stand for the
# pair by their geometric mean, and a complex zero pair gives both zeros its
# natural frequency.
proc handterms::fitted {fit ugf_hz} {
    set result [dict create a0 [dict get $fit a0] fp1_hz [dict get $fit fp1_hz] fu_hz $ugf_hz]
    if {[dict get $fit poles] eq "complex"} {
        dict set result fn_hz [dict get $fit fn_hz]
    } else {
        set product [expr {[dict get $fit fp2_hz]*[dict get $fit fp3_hz]}]
        dict set result fn_hz [expr {($product < 0 ? -1 : 1)*sqrt(abs($product))}]
    }
    if {[dict get $fit zeros] eq "complex"} {
        dict set result fz_low_hz [dict get $fit fz_hz]
        dict set result fz_high_hz [dict get $fit fz_hz]
    } else {
        dict set result fz_low_hz [dict get $fit fz1_hz]
        dict set result fz_high_hz [dict get $fit fz2_hz]
    }
    return $result
}

# Worst ratio of fitted to hand terms, compared by size. A fitted root in the
# right half plane is counted apart, because a sign cannot be a ratio.
proc handterms::compare {fitted hand} {
    variable terms
    set pairs {}
    set right 0
    foreach term $terms {
        set value [dict get $fitted $term]
        if {$value < 0} {
            incr right
        }
        lappend pairs [list [expr {abs($value)}] [dict get $hand $term]]
    }
    dict create ratio [loopgain::worst_ratio $pairs] rhp_roots $right
}
