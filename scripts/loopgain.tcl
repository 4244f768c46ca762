package require Tcl 8.6
package require math::complexnumbers
package require math::linearalgebra

source [file join [file dirname [file normalize [info script]]] readers.tcl]

namespace eval loopgain {
    namespace path {::math::complexnumbers ::math::linearalgebra}
    variable sk_passes 20
    variable lm_steps 30
}

# complex numbers as {re im} pairs

proc loopgain::cdiv {a b} {
    lassign $b re im
    if {$re*$re + $im*$im == 0.0} {
        error "loopgain: complex division by zero"
    }
    / $a $b
}

proc loopgain::cabs {a} {
    mod $a
}

proc loopgain::cdeg {a} {
    expr {[arg $a]*180.0/acos(-1.0)}
}

proc loopgain::wrap_deg {angle} {
    expr {$angle - 360.0*round($angle/360.0)}
}

proc loopgain::polyval {coefficients p} {
    set sum {0.0 0.0}
    foreach c [lreverse $coefficients] {
        set sum [+ [* $sum $p] [list $c 0.0]]
    }
    return $sum
}

proc loopgain::check_pair {freq values what} {
    if {[llength $freq] < 2} {
        error "loopgain: $what needs at least two frequency points"
    }
    if {[llength $freq] != [llength $values]} {
        error "loopgain: $what has [llength $freq] frequencies but [llength $values] values"
    }
}

# wrdata reader

# The file must come from ngspice's wrdata with wr_singlescale and wr_vecnames
# set. Its first line is the header "frequency name name ...", and each later
# row holds the frequency followed by the real and imaginary part of every
# vector.
proc loopgain::read_wrdata {path {count {}}} {
    lassign [readers::table $path] header rows

    # header
    if {[lindex $header 0] ne "frequency"} {
        error "loopgain: $path has no wr_vecnames header starting with frequency"
    }
    set labels [lrange $header 1 end]
    if {"frequency" in $labels} {
        error "loopgain: $path repeats the frequency column (wr_singlescale unset)"
    }
    if {[llength $labels] == 0 || [llength $labels] % 2} {
        error "loopgain: $path header does not hold complex vectors in column pairs"
    }
    set names {}
    foreach {real imaginary} $labels {
        if {$real ne $imaginary} {
            error "loopgain: $path header has $real beside $imaginary, not a complex vector"
        }
        lappend names $real
    }
    if {$count ne "" && [llength $names] != $count} {
        error "loopgain: $path holds [llength $names] vectors, expected $count"
    }

    # rows
    set freq {}
    set vectors [lrepeat [llength $names] {}]
    foreach row $rows {
        lassign $row number fields
        set f [expr {double([lindex $fields 0])}]
        if {$f <= 0.0} {
            error "loopgain: $path line $number has a frequency that is not positive"
        }
        if {[llength $freq] && $f <= [lindex $freq end]} {
            error "loopgain: $path line $number does not increase in frequency"
        }
        lappend freq $f
        set column 0
        foreach {re im} [lrange $fields 1 end] {
            lset vectors $column end+1 [list [expr {double($re)}] [expr {double($im)}]]
            incr column
        }
    }
    if {[llength $freq] < 2} {
        error "loopgain: $path holds a single frequency point"
    }
    dict create freq $freq names $names vectors $vectors
}

# middlebrook combination

# Expects Tv = -v(y)/v(x) and Ti = -i(y)/i(x), with x the side of the injection
# point that feeds the forward path, y the side the loop returns on, and both
# currents taken in the direction of signal flow, so that T(0) > 0 in a
# negative-feedback loop.
proc loopgain::middlebrook {tv ti} {
    if {[llength $tv] != [llength $ti]} {
        error "loopgain: Tv has [llength $tv] points but Ti has [llength $ti]"
    }
    set result {}
    foreach v $tv i $ti {
        lappend result [cdiv [- [* $v $i] {1.0 0.0}] [+ [+ $v $i] {2.0 0.0}]]
    }
    return $result
}

# phase margin

proc loopgain::unwrapped_phase {values} {
    set phase {}
    set previous {}
    foreach value $values {
        set angle [cdeg $value]
        if {$previous ne ""} {
            set angle [expr {$previous + [wrap_deg [expr {$angle - $previous}]]}]
        }
        lappend phase $angle
        set previous $angle
    }
    return $phase
}

# The phase at the lowest frequency must lie within 135 deg of the positive
# real axis. That admits a loop closed through a capacitor (+90 deg) and
# rejects an inverted injection (180 deg), whose margins would be off by 180.
# The margin is 180 - |phase|, which is 180 + phase wherever the phase lags,
# and also catches a crossing that approaches -1 from the leading side.
proc loopgain::phase_margin {freq values} {
    check_pair $freq $values "phase margin"
    set magnitude_db {}
    foreach value $values {
        set magnitude [cabs $value]
        if {$magnitude == 0.0} {
            error "loopgain: loop gain is zero at some frequency"
        }
        lappend magnitude_db [expr {20.0*log10($magnitude)}]
    }
    set phase [unwrapped_phase $values]
    if {abs([lindex $phase 0]) >= 135.0} {
        error [format "loopgain: loop gain phase at %g Hz is %.1f deg, not that of negative feedback" \
                [lindex $freq 0] [lindex $phase 0]]
    }

    # crossings of 0 dB
    set crossings {}
    for {set k 0} {$k < [llength $freq] - 1} {incr k} {
        set m0 [lindex $magnitude_db $k]
        set m1 [lindex $magnitude_db $k+1]
        if {($m0 >= 0.0) == ($m1 >= 0.0)} {
            continue
        }
        set fraction [expr {$m0/($m0 - $m1)}]
        set l0 [expr {log10([lindex $freq $k])}]
        set l1 [expr {log10([lindex $freq $k+1])}]
        set p0 [lindex $phase $k]
        set p1 [lindex $phase $k+1]
        set f [expr {10.0**($l0 + $fraction*($l1 - $l0))}]
        set margin [expr {180.0 - abs($p0 + $fraction*($p1 - $p0))}]
        lappend crossings [list $f $margin]
    }
    if {[llength $crossings] == 0} {
        error [format "loopgain: |T| never crosses 1 between %g and %g Hz" \
                [lindex $freq 0] [lindex $freq end]]
    }

    set least [lindex [lsort -real -index 1 $crossings] 0]
    dict create pm_deg [lindex $least 1] ugf_hz [lindex $least 0] crossings $crossings
}

# least squares

# Columns are scaled to unit length, so that the damping and the rank test
# treat every coefficient alike. A damping above zero adds Marquardt rows
# sqrt(damping) times the identity in the scaled columns. One unknown is
# refused because tcllib reads a single-column matrix as a vector.
proc loopgain::solve_least_squares {rows rhs {damping 0.0}} {
    set width [llength [lindex $rows 0]]
    if {$width < 2} {
        error "loopgain: least squares needs at least two unknowns"
    }
    if {[llength $rhs] != [llength $rows]} {
        error "loopgain: least squares has [llength $rows] rows but [llength $rhs] right-hand values"
    }
    foreach row $rows {
        if {[llength $row] != $width} {
            error "loopgain: least-squares rows differ in length"
        }
    }
    set norms {}
    set scaled {}
    foreach column [transpose $rows] {
        set norm [norm_two $column]
        if {$norm == 0.0} {
            error "loopgain: least-squares column [llength $norms] is zero"
        }
        lappend norms $norm
        lappend scaled [scale_vect [expr {1.0/$norm}] $column]
    }
    set scaled [transpose $scaled]
    if {$damping > 0.0} {
        lappend scaled {*}[scale_mat [expr {sqrt($damping)}] [mkIdentity $width]]
        lappend rhs {*}[mkVector $width 0.0]
    }
    if {[llength $rhs] < $width} {
        error "loopgain: least squares has fewer equations than unknowns"
    }

    # x = V S^-1 U' b
    lassign [determineSVD $scaled] left singular right
    if {[tcl::mathfunc::min {*}$singular] < 1e-13} {
        error "loopgain: least-squares system is rank deficient"
    }
    set projected {}
    foreach column [transpose $left] value $singular {
        lappend projected [expr {[dotproduct $column $rhs]/$value}]
    }
    set result {}
    foreach row $right norm $norms {
        lappend result [expr {[dotproduct $row $projected]/$norm}]
    }
    return $result
}

# rational fit

# powers of p = j f/fref, from p^0 to p^3
proc loopgain::powers {freq fref} {
    set result {}
    foreach f $freq {
        set x [expr {$f/$fref}]
        lappend result [list {1.0 0.0} [list 0.0 $x] [list [expr {-$x*$x}] 0.0] \
                [list 0.0 [expr {-$x*$x*$x}]]]
    }
    return $result
}

proc loopgain::rational {parameters powers} {
    lassign $parameters n0 n1 n2 d1 d2 d3
    set result {}
    foreach power $powers {
        set p [lindex $power 1]
        lappend result [cdiv [polyval [list $n0 $n1 $n2] $p] [polyval [list 1.0 $d1 $d2 $d3] $p]]
    }
    return $result
}

proc loopgain::log_residuals {parameters powers data} {
    set residuals {}
    foreach model [rational $parameters $powers] t $data {
        lappend residuals {*}[log [cdiv $model $t]]
    }
    return $residuals
}

# Sanathanan-Koerner passes, weighted by 1/|T D| so that the error is
# relative and the high-gain DC region does not dominate. The first pass takes
# |D| as |T(0)/T|, because starting from D = 1 outweighs the low decades by
# many orders of magnitude and leaves A0 and the dominant pole undetermined.
proc loopgain::sk_fit {powers data} {
    variable sk_passes
    set dc [cabs [lindex $data 0]]
    set denominators {}
    foreach t $data {
        lappend denominators [expr {$dc/[cabs $t]}]
    }
    set best {}
    for {set pass 0} {$pass < $sk_passes} {incr pass} {
        set rows {}
        set rhs {}
        foreach t $data power $powers d $denominators {
            set w [expr {1.0/([cabs $t]*$d)}]
            set terms [lrange $power 0 2]
            foreach p [lrange $power 1 3] {
                lappend terms [- [* $t $p]]
            }
            lappend rows {*}[scale_mat $w [transpose $terms]]
            lappend rhs {*}[scale_vect $w $t]
        }
        set parameters [solve_least_squares $rows $rhs]
        set denominators {}
        foreach power $powers {
            lappend denominators [cabs [polyval [list 1.0 {*}[lrange $parameters 3 5]] [lindex $power 1]]]
        }

        # keep the best pass, since the passes need not converge on data the model cannot match
        set residuals [log_residuals $parameters $powers $data]
        set cost [dotproduct $residuals $residuals]
        if {$best eq "" || $cost < [lindex $best 0]} {
            set best [list $cost $parameters]
        }
    }
    lindex $best 1
}

# Levenberg-Marquardt on log-magnitude (neper) and phase (radian) residuals
proc loopgain::lm_fit {parameters powers data} {
    variable lm_steps
    set residuals [log_residuals $parameters $powers $data]
    set cost [dotproduct $residuals $residuals]
    set damping 1e-3
    for {set step 0} {$step < $lm_steps} {incr step} {
        lassign $parameters n0 n1 n2 d1 d2 d3
        set rows {}
        foreach power $powers {
            set p [lindex $power 1]
            set numerator [polyval [list $n0 $n1 $n2] $p]
            set denominator [polyval [list 1.0 $d1 $d2 $d3] $p]
            set terms {}
            foreach x [lrange $power 0 2] {
                lappend terms [cdiv $x $numerator]
            }
            foreach x [lrange $power 1 3] {
                lappend terms [- [cdiv $x $denominator]]
            }
            lappend rows {*}[transpose $terms]
        }
        set delta [solve_least_squares $rows [scale_vect -1.0 $residuals] $damping]
        set trial [add_vect $parameters $delta]
        set trial_residuals [log_residuals $trial $powers $data]
        set trial_cost [dotproduct $trial_residuals $trial_residuals]
        if {$trial_cost < $cost} {
            set parameters $trial
            set residuals $trial_residuals
            set cost $trial_cost
            set damping [expr {max($damping*0.3, 1e-12)}]
        } else {
            set damping [expr {$damping*10.0}]
        }
    }
    return $parameters
}

# roots of 1 + d1 p + d2 p^2 + d3 p^3, a real one first
proc loopgain::cubic_roots {d1 d2 d3} {
    if {$d3 == 0.0} {
        error "loopgain: fitted denominator is not cubic"
    }
    set coefficients [list 1.0 $d1 $d2 $d3]
    set bound [expr {1.0 + max(1.0, abs($d1), abs($d2))/abs($d3)}]
    set low [expr {-$bound}]
    set high $bound
    set low_sign [expr {[lindex [polyval $coefficients [list $low 0.0]] 0] < 0.0}]
    for {set k 0} {$k < 400} {incr k} {
        set middle [expr {0.5*($low + $high)}]
        if {$middle == $low || $middle == $high} {
            break
        }
        if {([lindex [polyval $coefficients [list $middle 0.0]] 0] < 0.0) == $low_sign} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set real_root [expr {0.5*($low + $high)}]

    # deflate to d3 p^2 + c1 p + c0, then polish on the cubic
    set c1 [expr {$d2 + $real_root*$d3}]
    set c0 [expr {$d1 + $real_root*$c1}]
    set others {}
    foreach root [quadratic_roots $c0 $c1 $d3] {
        for {set k 0} {$k < 6} {incr k} {
            set slope [polyval [list $d1 [expr {2.0*$d2}] [expr {3.0*$d3}]] $root]
            if {[cabs $slope] == 0.0} {
                break
            }
            set root [- $root [cdiv [polyval $coefficients $root] $slope]]
        }
        lappend others $root
    }
    list $real_root {*}$others
}

# roots of c0 + c1 p + c2 p^2, as complex pairs
proc loopgain::quadratic_roots {c0 c1 c2} {
    if {$c2 == 0.0 || $c0 == 0.0} {
        error "loopgain: fitted quadratic is degenerate"
    }
    set discriminant [expr {$c1*$c1 - 4.0*$c0*$c2}]
    if {$discriminant < 0.0} {
        set re [expr {-$c1/(2.0*$c2)}]
        set im [expr {sqrt(-$discriminant)/(2.0*$c2)}]
        return [list [list $re $im] [list $re [expr {-$im}]]]
    }
    set q [expr {-0.5*($c1 + ($c1 >= 0.0 ? 1.0 : -1.0)*sqrt($discriminant))}]
    list [list [expr {$q/$c2}] 0.0] [list [expr {$c0/$q}] 0.0]
}

proc loopgain::sort_by_magnitude {values} {
    lsort -command {apply {{a b} {
        expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b) ? 1 : 0}
    }}} $values
}

# real roots as signed frequencies, smallest first
proc loopgain::frequencies {roots fref} {
    set reals {}
    foreach root $roots {
        lappend reals [expr {-[lindex $root 0]*$fref}]
    }
    sort_by_magnitude $reals
}

# Fits T(s) = A0 (1 + b1 s + b2 s^2) / ((1 + s/wp1)(1 + s/(Q wn) + s^2/wn^2)).
# The result holds a0, fp1_hz, poles (complex with fn_hz and q, or real with
# fp2_hz and fp3_hz), zeros (real with fz1_hz and fz2_hz, or complex with fz_hz
# and qz), rms_residual and curve. Frequencies are signed, and a negative one
# marks a right-half-plane root.
proc loopgain::fit {freq data} {
    check_pair $freq $data "fit"
    if {[llength $freq] < 6} {
        error "loopgain: fit needs at least six frequency points"
    }
    foreach t $data {
        if {[cabs $t] == 0.0} {
            error "loopgain: fit data is zero at some frequency"
        }
    }
    set fref [expr {sqrt([lindex $freq 0]*[lindex $freq end])}]
    set powers [powers $freq $fref]
    set parameters [lm_fit [sk_fit $powers $data] $powers $data]
    lassign $parameters n0 n1 n2 d1 d2 d3
    set result [dict create a0 $n0 fref_hz $fref]

    # poles
    set roots [cubic_roots $d1 $d2 $d3]
    set pair [lrange $roots 1 2]
    if {[lindex $pair 0 1] != 0.0} {
        lassign [lindex $pair 0] re im
        set magnitude [expr {hypot($re, $im)}]
        dict set result fp1_hz [expr {-[lindex $roots 0]*$fref}]
        dict set result poles complex
        dict set result fn_hz [expr {$magnitude*$fref}]
        dict set result q [expr {-$magnitude/(2.0*$re)}]
    } else {
        lassign [frequencies $roots $fref] fp1 fp2 fp3
        dict set result fp1_hz $fp1
        dict set result poles real
        dict set result fp2_hz $fp2
        dict set result fp3_hz $fp3
    }

    # zeros
    set zeros [quadratic_roots $n0 $n1 $n2]
    if {[lindex $zeros 0 1] != 0.0} {
        lassign [lindex $zeros 0] re im
        set magnitude [expr {hypot($re, $im)}]
        dict set result zeros complex
        dict set result fz_hz [expr {$magnitude*$fref}]
        dict set result qz [expr {-$magnitude/(2.0*$re)}]
    } else {
        lassign [frequencies $zeros $fref] fz1 fz2
        dict set result zeros real
        dict set result fz1_hz $fz1
        dict set result fz2_hz $fz2
    }

    set residuals [log_residuals $parameters $powers $data]
    dict set result rms_residual [expr {sqrt([dotproduct $residuals $residuals]/[llength $residuals])}]
    dict set result curve [rational $parameters $powers]
    return $result
}

# fit errors up to 3 f_u

proc loopgain::fit_errors {freq measured fitted ugf_hz} {
    check_pair $freq $measured "fit errors"
    check_pair $freq $fitted "fit errors"
    set limit [expr {3.0*$ugf_hz}]
    set worst_db 0.0
    set worst_deg 0.0
    set count 0
    foreach f $freq m $measured t $fitted {
        if {$f > $limit} {
            break
        }
        set ratio [cdiv $t $m]
        set worst_db [expr {max($worst_db, abs(20.0*log10([cabs $ratio])))}]
        set worst_deg [expr {max($worst_deg, abs([cdeg $ratio]))}]
        incr count
    }
    if {$count == 0} {
        error "loopgain: no frequency point lies below 3 x $ugf_hz Hz"
    }
    dict create db $worst_db deg $worst_deg
}

# worst ratio of fitted to hand values

# Each pair is {fitted hand}. Values are compared by magnitude, and a pair of
# opposite signs is an error because it means a root in the wrong half plane.
proc loopgain::worst_ratio {pairs} {
    if {[llength $pairs] == 0} {
        error "loopgain: no value pairs to compare"
    }
    set worst 1.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "loopgain: \"$pair\" is not a pair of values"
        }
        lassign $pair fitted hand
        foreach value $pair {
            if {![readers::is_number $value] || $value == 0.0} {
                error "loopgain: \"$value\" in \"$pair\" is not a nonzero number"
            }
        }
        if {($fitted < 0.0) != ($hand < 0.0)} {
            error "loopgain: \"$pair\" has values of opposite sign"
        }
        set ratio [expr {abs(double($fitted)/$hand)}]
        set worst [expr {max($worst, $ratio, 1.0/$ratio)}]
    }
    return $worst
}
