package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts handterms.tcl]

proc close_to {value reference {tolerance 1e-9}} {
    expr {abs($value/double($reference) - 1.0) < $tolerance}
}

# figures worked by hand below
set known [dict create beta 0.5 a1 40.0 a2 150.0 a3 5.0 gm1 20e-6 gm2 1e-4 gm3 1e-3 \
    gm7 80e-6 gmfb 40e-6 cm1 1e-12 cm2 1e-12 cx 0.6e-12 c2 0.5e-12 rm1 2e4]

# A0 = 0.5 * 40 * 150 * 5 = 15000
# w_u = 0.5 * 20u / (1p + 1p/5) = 8.33333e6, f_u = 1.32629 MHz, f_p1 = f_u / 15000
# k = 80u/40u = 2
# b2 = 1p * [0.5p * (100p + 3p)/100u + (100p * 1.6p + 1p * 0.6p)/40u] / (1p * 1m * 1.2)
#    = 1p * (5.15e-19 + 4.015e-18) / 1.2e-15 = 3.775e-15, f_n = 2.59040 MHz
# w_za = 2 * 40u / 1.6p = 5e7, w_zb = 1 / (1p * (20k - 10k)) = 1e8
test derive-1 {hand terms of known figures} -body {
    set terms [handterms::derive $known 100e-12]
    list [close_to [dict get $terms a0] 15000.0] \
        [close_to [dict get $terms fu_hz] [expr {8.333333333333333e6/(2*acos(-1.0))}]] \
        [close_to [dict get $terms fp1_hz] [expr {8.333333333333333e6/(2*acos(-1.0))/15000.0}]] \
        [close_to [dict get $terms fn_hz] [expr {1.0/sqrt(3.775e-15)/(2*acos(-1.0))}]] \
        [close_to [dict get $terms fz_low_hz] 7957747.154594767] \
        [close_to [dict get $terms fz_high_hz] 15915494.309189535]
} -result {1 1 1 1 1 1}

test derive-4 {the x node sets most of the pole pair, so a slower x lowers it} -body {
    set fast [handterms::derive $known 100e-12]
    set slow [handterms::derive [dict replace $known gmfb 20e-6 gm7 40e-6] 100e-12]
    expr {[dict get $slow fn_hz] < 0.75*[dict get $fast fn_hz]}
} -result 1

test derive-2 {the Rm1 zero stays the higher one when Rm1 grows past the x zero} -body {
    set terms [handterms::derive [dict replace $known rm1 10.5e3] 100e-12]
    list [close_to [dict get $terms fz_low_hz] 7957747.154594767] \
        [close_to [dict get $terms fz_high_hz] [expr {1.0/(1e-12*500.0)/(2*acos(-1.0))}]]
} -result {1 1}

test derive-3 {the x zero becomes the higher one when Rm1 pulls its zero down} -body {
    set terms [handterms::derive [dict replace $known rm1 40e3] 100e-12]
    list [close_to [dict get $terms fz_low_hz] [expr {1.0/(1e-12*30e3)/(2*acos(-1.0))}]] \
        [close_to [dict get $terms fz_high_hz] 7957747.154594767]
} -result {1 1}

test derive-error-rm1 {Rm1 below 1/gm2 is an error} -body {
    handterms::derive [dict replace $known rm1 5e3] 100e-12
} -returnCodes error -match glob -result {*not above 1/gm2*}

# a sweep whose vectors hold the known figures exactly
proc synthetic {figures} {
    set pi [expr {acos(-1.0)}]
    set freq {}
    foreach exponent {-2 -1 0 1 2 3 4 5 6 7 8 9} {
        lappend freq [expr {10.0**$exponent}]
    }
    dict with figures {}
    set vectors [dict create]
    foreach f $freq {
        set w [expr {2*$pi*$f}]
        foreach name {a1 a2 a3 gm1 gm2 gm3 gm7} sign {-1 -1 -1 -1 -1 -1 -1} {
            dict lappend vectors $name [list [expr {$sign*[set $name]}] 0.0]
        }
        dict lappend vectors beta [list $beta 0.0]
        dict lappend vectors yx [list $gmfb [expr {$w*($cm2 + $cx)}]]
        dict lappend vectors yn1 [list [expr {1.0/$rm1}] [expr {$w*$cm1}]]
        dict lappend vectors ycm [list 0.0 [expr {$w*$cm2}]]
        set ym1 [loopgain::cdiv {1.0 0.0} [list $rm1 [expr {-1.0/($w*$cm1)}]]]
        dict lappend vectors yv2 [list [expr {1e-6 + [lindex $ym1 0]}] \
            [expr {$w*$c2 + [lindex $ym1 1]}]]
    }
    list $freq $vectors
}

test figures-1 {figures come back from a sweep that holds them} -body {
    lassign [synthetic $known] freq vectors
    set figures [handterms::figures $freq $vectors]
    set result {}
    foreach name [lsort [dict keys $known]] {
        lappend result $name [close_to [dict get $figures $name] [dict get $known $name] 1e-9]
    }
    set result
} -result {a1 1 a2 1 a3 1 beta 1 c2 1 cm1 1 cm2 1 cx 1 gm1 1 gm2 1 gm3 1 gm7 1 gmfb 1 rm1 1}

test figures-error-missing {a missing vector is an error} -body {
    lassign [synthetic $known] freq vectors
    handterms::figures $freq [dict remove $vectors ycm]
} -returnCodes error -result {handterms: the sweep has no vector ycm}

test figures-error-short {a vector shorter than the sweep is an error} -body {
    lassign [synthetic $known] freq vectors
    handterms::figures $freq [dict set vectors yx [lrange [dict get $vectors yx] 1 end]]
} -returnCodes error -result {handterms: vector yx does not match the sweep}

test figures-error-negative {a capacitance below zero is an error} -body {
    lassign [synthetic [dict replace $known cx -0.9e-12]] freq vectors
    handterms::figures $freq $vectors
} -returnCodes error -match glob -result {handterms: figure cx is -*}

test fitted-1 {two real poles stand for the pair by their geometric mean} -body {
    set fit [dict create a0 1e4 fp1_hz 10.0 poles real fp2_hz 1e6 fp3_hz 4e6 \
        zeros real fz1_hz 2e6 fz2_hz -8e6]
    set terms [handterms::fitted $fit 1.5e6]
    list [close_to [dict get $terms fn_hz] 2e6] [dict get $terms fz_high_hz] [dict get $terms fu_hz]
} -result {1 -8e6 1.5e6}

test fitted-2 {a complex zero pair gives both zeros its frequency} -body {
    set fit [dict create a0 1e4 fp1_hz 10.0 poles complex fn_hz 5e6 q 0.7 \
        zeros complex fz_hz 3e7 qz 0.9]
    set terms [handterms::fitted $fit 1.5e6]
    list [dict get $terms fn_hz] [dict get $terms fz_low_hz] [dict get $terms fz_high_hz]
} -result {5e6 3e7 3e7}

set hand [dict create a0 1e4 fp1_hz 100.0 fu_hz 1e6 fn_hz 5e6 fz_low_hz 6e6 fz_high_hz 1e7]

test compare-1 {a fitted term twice its hand value gives 2} -body {
    dict get [handterms::compare [dict replace $hand fn_hz 1e7] $hand] ratio
} -result 2.0

test compare-2 {a fitted term half its hand value gives 2} -body {
    dict get [handterms::compare [dict replace $hand fp1_hz 50.0] $hand] ratio
} -result 2.0

test compare-3 {a right-half-plane zero is counted and compared by size} -body {
    set result [handterms::compare [dict replace $hand fz_high_hz -3e7] $hand]
    list [dict get $result rhp_roots] [dict get $result ratio]
} -result {1 3.0}

test compare-error-missing {a missing hand term is an error} -body {
    handterms::compare $hand [dict remove $hand fn_hz]
} -returnCodes error -match glob -result {*fn_hz*}

cleanupTests
