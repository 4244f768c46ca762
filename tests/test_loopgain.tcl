package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set margin_script [file join $here .. scripts margin.tcl]
source [file join $here .. scripts loopgain.tcl]

# helpers

proc sweep {start stop per_decade} {
    set count [expr {int(round(log10($stop/$start)*$per_decade))}]
    set freq {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend freq [expr {$start*10.0**($k/double($per_decade))}]
    }
    return $freq
}

# a factor is {real f} for 1 + j f/f0 (f0 signed), {complex f0 q} for
# 1 - x^2 + j x/q, or {origin f0} for j f/f0
proc factor_value {factor f} {
    lassign $factor kind f0 q
    set x [expr {$f/$f0}]
    switch $kind {
        real {list 1.0 $x}
        complex {list [expr {1.0 - $x*$x}] [expr {$x/$q}]}
        origin {list 0.0 $x}
    }
}

proc factor_phase {factor f} {
    lassign [factor_value $factor $f] re im
    expr {atan2($im, $re)}
}

proc transfer_at {f a0 zeros poles} {
    set value [list $a0 0.0]
    foreach zero $zeros {
        set value [math::complexnumbers::* $value [factor_value $zero $f]]
    }
    foreach pole $poles {
        set value [loopgain::cdiv $value [factor_value $pole $f]]
    }
    return $value
}

proc transfer {freq a0 zeros poles} {
    set values {}
    foreach f $freq {
        lappend values [transfer_at $f $a0 $zeros $poles]
    }
    return $values
}

# continuous phase in degrees, summed factor by factor
proc transfer_phase {f zeros poles} {
    set phase 0.0
    foreach zero $zeros {
        set phase [expr {$phase + [factor_phase $zero $f]}]
    }
    foreach pole $poles {
        set phase [expr {$phase - [factor_phase $pole $f]}]
    }
    expr {$phase*180.0/acos(-1.0)}
}

# crossings of |T| = 1 found by bisection on the transfer function itself
proc exact_crossings {start stop a0 zeros poles} {
    set log_magnitude {apply {{f a0 zeros poles} {
        expr {log([loopgain::cabs [transfer_at $f $a0 $zeros $poles]])}
    }}}
    set crossings {}
    set grid [sweep $start $stop 400]
    foreach low [lrange $grid 0 end-1] high [lrange $grid 1 end] {
        set low_value [{*}$log_magnitude $low $a0 $zeros $poles]
        if {($low_value >= 0.0) == ([{*}$log_magnitude $high $a0 $zeros $poles] >= 0.0)} {
            continue
        }
        for {set k 0} {$k < 60} {incr k} {
            set middle [expr {sqrt($low*$high)}]
            if {([{*}$log_magnitude $middle $a0 $zeros $poles] >= 0.0) == ($low_value >= 0.0)} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set f [expr {sqrt($low*$high)}]
        lappend crossings [list $f [expr {180.0 - abs([transfer_phase $f $zeros $poles])}]]
    }
    return $crossings
}

proc relative_error {value reference} {
    expr {abs($value/double($reference) - 1.0)}
}

proc complex_error {value reference} {
    expr {[loopgain::cabs [loopgain::cdiv $value $reference]] - 1.0}
}

proc run_margin {file args} {
    set status 0
    set output {}
    if {[catch {exec [info nameofexecutable] $::margin_script $file {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

# complex numbers

test complex-1 {division, magnitude and angle of known values} -body {
    list [loopgain::cdiv {1.0 2.0} {3.0 -4.0}] [loopgain::cabs {3.0 -4.0}] \
        [format %.9g [loopgain::cdeg {-1.0 1.0}]] [format %.9g [loopgain::cdeg {0.0 -2.0}]]
} -result {{-0.2 0.4} 5.0 135 -90}

test complex-2 {1 + 2p + 3p^2 at p = j} -body {
    loopgain::polyval {1.0 2.0 3.0} {0.0 1.0}
} -result {-2.0 2.0}

test complex-error-zero {division by zero is an error} -body {
    loopgain::cdiv {1.0 1.0} {0.0 0.0}
} -returnCodes error -result {loopgain: complex division by zero}

test complex-error-garbled {a divisor that is not a pair is an error} -body {
    loopgain::cdiv {1.0 1.0} {2.0}
} -returnCodes error -match glob -result {*empty string*}

# wrdata reader

test read-1 {reads the ngspice wrdata fixture} -body {
    set table [loopgain::read_wrdata [file join $cases middlebrook_loop.txt] 2]
    list [dict get $table names] [llength [dict get $table freq]] \
        [lindex [dict get $table freq] 0] [lindex [dict get $table freq] end] \
        [lindex [dict get $table vectors] 0 0] [lindex [dict get $table vectors] 1 0]
} -result {{tv ti} 181 1.0 1000000000.0 {1100.0989 -1.1010989} {11009.989 -11.010989}}

test read-2 {vector count is optional} -body {
    dict get [loopgain::read_wrdata [file join $cases three_vectors.txt]] names
} -result {tv ti tx}

foreach {name file pattern} {
    missing missing.txt {*cannot read*}
    empty empty.txt {*is empty}
    header-only header_only.txt {*header but no data}
    non-numeric non_numeric.txt {*line 3 has a non-numeric field "abc"}
    nan nan_field.txt {*non-numeric field "-nan"}
    wrong-columns wrong_columns.txt {*line 3 has 4 columns, expected 5}
    decreasing decreasing.txt {*line 4 does not increase in frequency}
    zero-frequency zero_frequency.txt {*line 2 has a frequency that is not positive}
    vector-count three_vectors.txt {*holds 3 vectors, expected 2}
    singlescale unset_singlescale.txt {*wr_singlescale unset*}
    vecnames no_vecnames.txt {*no wr_vecnames header*}
} {
    test read-error-$name "rejects $file" -body {
        loopgain::read_wrdata [file join $cases $file] 2
    } -returnCodes error -match glob -result $pattern
}

# middlebrook combination

test middlebrook-1 {Tv = Ti = X gives (X - 1)/2} -body {
    loopgain::middlebrook {{3.0 0.0} {1.0 2.0} {-0.5 4.0}} {{3.0 0.0} {1.0 2.0} {-0.5 4.0}}
} -result {{1.0 0.0} {0.0 1.0} {-0.75 2.0}}

test middlebrook-2 {finite impedances on both sides give a/(1 + z)} -body {
    # Tv = a + z and Ti = (1 + a)/z for forward gain a and impedance ratio z = Zy/Zx
    set worst 0.0
    foreach a {{1000.0 0.0} {30.0 -40.0} {-2.0 0.5}} z {{0.1 0.0} {2.0 1.0} {0.01 -0.3}} {
        lassign $a ar ai
        lassign $z zr zi
        set tv [list [expr {$ar + $zr}] [expr {$ai + $zi}]]
        set ti [loopgain::cdiv [list [expr {1.0 + $ar}] $ai] $z]
        set expected [loopgain::cdiv $a [list [expr {1.0 + $zr}] $zi]]
        set t [lindex [loopgain::middlebrook [list $tv] [list $ti]] 0]
        set worst [expr {max($worst, [loopgain::cabs [list \
            [expr {[lindex $t 0] - [lindex $expected 0]}] [expr {[lindex $t 1] - [lindex $expected 1]}]]] \
            /[loopgain::cabs $expected])}]
    }
    expr {$worst < 1e-12}
} -result 1

test middlebrook-3 {ngspice injection runs reproduce the two-pole loop} -body {
    set table [loopgain::read_wrdata [file join $cases middlebrook_loop.txt] 2]
    set loop [loopgain::middlebrook {*}[dict get $table vectors]]
    set exact [transfer [dict get $table freq] 1000.0 {} {{real 1e3} {real 1e6}}]
    set worst 0.0
    foreach t $loop reference $exact {
        set ratio [loopgain::cdiv $t $reference]
        set worst [expr {max($worst, abs([loopgain::cabs $ratio] - 1.0), abs([loopgain::cdeg $ratio]))}]
    }
    expr {$worst < 1e-4}
} -result 1

test middlebrook-4 {unequal lengths are an error} -body {
    loopgain::middlebrook {{1.0 0.0} {2.0 0.0}} {{1.0 0.0}}
} -returnCodes error -match glob -result {*Tv has 2 points but Ti has 1}

# phase margin

test margin-1 {single pole gives 90 deg} -body {
    set freq [sweep 0.1 1e8 20]
    set result [loopgain::phase_margin $freq [transfer $freq 1e4 {} {{real 100.0}}]]
    list [expr {abs([dict get $result pm_deg] - 90.0) < 0.01}] \
        [expr {[relative_error [dict get $result ugf_hz] 1e6] < 1e-3}] \
        [llength [dict get $result crossings]]
} -result {1 1 1}

# (1 + (f/f1)^2)(1 + (f/f2)^2) = A0^2 solved for f^2
set two_pole_f [expr {sqrt((-(1e-6 + 1e-12) + sqrt((1e-6 + 1e-12)**2 + 4e-18*(1e6 - 1.0)))/2e-18)}]
set two_pole_pm [expr {180.0 - (atan($two_pole_f/1e3) + atan($two_pole_f/1e6))*180.0/acos(-1.0)}]

test margin-2 {two poles give the analytic margin within 0.1 deg} -body {
    set freq [sweep 1.0 1e9 20]
    set result [loopgain::phase_margin $freq [transfer $freq 1000.0 {} {{real 1e3} {real 1e6}}]]
    list [format %.2f $two_pole_pm] [expr {abs([dict get $result pm_deg] - $two_pole_pm) < 0.1}] \
        [expr {[relative_error [dict get $result ugf_hz] $two_pole_f] < 2e-3}]
} -result {51.90 1 1}

test margin-unstable {three poles past -180 deg give a negative margin} -body {
    set freq [sweep 1.0 1e8 50]
    set result [loopgain::phase_margin $freq [transfer $freq 1000.0 {} {{real 1e3} {real 1e3} {real 1e3}}]]
    set expected [expr {180.0 - 3.0*atan(sqrt(99.0))*180.0/acos(-1.0)}]
    list [format %.1f $expected] [expr {abs([dict get $result pm_deg] - $expected) < 0.1}] \
        [expr {[relative_error [dict get $result ugf_hz] [expr {1e3*sqrt(99.0)}]] < 1e-3}]
} -result {-72.8 1 1}

test margin-3 {margin.tcl on the ngspice fixture} -body {
    lassign [run_margin [file join $cases middlebrook_loop.txt]] status output
    lassign [split $output \n] pm_line ugf_line gain_line
    regexp {^pm_deg = (\S+)$} $pm_line -> pm
    regexp {^ugf_hz = (\S+)$} $ugf_line -> ugf
    regexp {^dc_gain_db = (\S+)$} $gain_line -> gain
    list $status [llength [split $output \n]] [expr {abs($pm - $two_pole_pm) < 0.1}] \
        [expr {[relative_error $ugf $two_pole_f] < 2e-3}] [expr {abs($gain - 60.0) < 0.01}]
} -result {0 3 1 1 1}

test margin-4 {margin.tcl names a tagged loop's figures} -body {
    lassign [run_margin [file join $cases middlebrook_loop.txt] inner] status output
    lassign [split $output \n] pm_line ugf_line
    list $status [regexp {^pm_inner_deg = (\S+)$} $pm_line -> pm] \
        [regexp {^ugf_inner_hz = \S+$} $ugf_line] [expr {abs($pm - $two_pole_pm) < 0.1}]
} -result {0 1 1 1}

test margin-5 {margin.tcl refuses a tag that is not a plain word} -body {
    lindex [run_margin [file join $cases middlebrook_loop.txt] "in ner"] 0
} -result 1

# a deep notch makes two crossings of its own, below the dominant pole
# or between it and the main crossing
foreach {name a0 zeros poles least} {
    first 1e4 {{complex 2e3 5.0}} {{real 10.0} {real 200e3} {complex 2e3 0.05}} 0
    last 100.0 {{complex 1e3 5.0}} {{real 10e3} {real 1e6} {real 3e6} {complex 1e3 0.03}} 2
} {
    test margin-multiple-$name "three crossings, least margin $name" -body {
        set freq [sweep 1.0 1e8 50]
        set result [loopgain::phase_margin $freq [transfer $freq $a0 $zeros $poles]]
        set exact [exact_crossings 1.0 1e8 $a0 $zeros $poles]
        set worst_deg 0.0
        set worst_f 0.0
        foreach found [dict get $result crossings] reference $exact {
            set worst_deg [expr {max($worst_deg, abs([lindex $found 1] - [lindex $reference 1]))}]
            set worst_f [expr {max($worst_f, [relative_error [lindex $found 0] [lindex $reference 0]])}]
        }
        set margins [lsearch -all -inline -index 1 -subindices $exact *]
        set target [lindex $exact $least]
        list [llength [dict get $result crossings]] [llength $exact] \
            [expr {[lindex [lsort -real $margins] 0] == [lindex $target 1]}] \
            [expr {[lindex [lsort -real $margins] 1] - [lindex $target 1] > 10.0}] \
            [expr {$worst_deg < 0.5}] [expr {$worst_f < 0.01}] \
            [expr {abs([dict get $result pm_deg] - [lindex $target 1]) < 0.1}] \
            [expr {[relative_error [dict get $result ugf_hz] [lindex $target 0]] < 1e-3}]
    } -result {3 3 1 1 1 1 1 1}
}

test margin-leading {a loop closed through a capacitor is measured from the leading side} -body {
    set zeros {{origin 100.0}}
    set poles {{real 1e3} {real 50e3} {real 200e3}}
    set freq [sweep 1.0 1e8 50]
    set result [loopgain::phase_margin $freq [transfer $freq 1.0 $zeros $poles]]
    set exact [exact_crossings 1.0 1e8 1.0 $zeros $poles]
    set rising [lindex $exact 0]
    list [llength [dict get $result crossings]] \
        [expr {[transfer_phase [lindex $rising 0] $zeros $poles] > 0.0}] \
        [expr {abs([lindex [dict get $result crossings] 0 1] - [lindex $rising 1]) < 0.1}]
} -result {2 1 1}

test margin-error-none {no crossing is an error} -body {
    set freq [sweep 1.0 1e6 20]
    loopgain::phase_margin $freq [transfer $freq 0.5 {} {{real 10.0}}]
} -returnCodes error -match glob -result {*never crosses 1*}

test margin-error-inverted {an inverted loop is an error} -body {
    set freq [sweep 1.0 1e6 20]
    loopgain::phase_margin $freq [transfer $freq -100.0 {} {{real 10.0}}]
} -returnCodes error -match glob -result {*not that of negative feedback}

test margin-error-length {unequal lengths are an error} -body {
    loopgain::phase_margin {1.0 2.0 3.0} {{2.0 0.0} {0.5 0.0}}
} -returnCodes error -match glob -result {*3 frequencies but 2 values}

foreach {name file pattern} {
    missing missing.txt {*cannot read*}
    empty empty.txt {*is empty}
    header-only header_only.txt {*header but no data}
    non-numeric non_numeric.txt {*non-numeric field*}
    wrong-columns wrong_columns.txt {*columns, expected 5}
    decreasing decreasing.txt {*does not increase*}
    vector-count three_vectors.txt {*expected 2}
    no-crossing no_crossing.txt {*never crosses 1*}
    inverted inverted.txt {*not that of negative feedback}
} {
    test margin-script-$name "margin.tcl exits 1 on $file" -body {
        lassign [run_margin [file join $cases $file]] status output
        list $status [string match $pattern $output] [string match *pm_deg* $output]
    } -result {1 1 0}
}

test margin-script-usage {margin.tcl exits 1 without a file} -body {
    catch {exec [info nameofexecutable] $margin_script 2>@1} output options
    lindex [dict get $options -errorcode] 2
} -result 1

# least squares

test least-squares-1 {a consistent system gives its exact solution} -body {
    set x [loopgain::solve_least_squares {{1.0 0.0} {0.0 1.0} {1.0 1.0} {1.0 -1.0}} {2.0 -3.0 -1.0 5.0}]
    list [expr {abs([lindex $x 0] - 2.0) < 1e-12}] [expr {abs([lindex $x 1] + 3.0) < 1e-12}]
} -result {1 1}

test least-squares-2 {a cubic over ten decades, rows weighted as in the fit} -body {
    set rows {}
    set rhs {}
    for {set k -5} {$k <= 5} {incr k} {
        set f [expr {10.0**$k}]
        set w [expr {1.0/(1.0 + $f**3)}]
        lappend rows [list $w [expr {$w*$f}] [expr {$w*$f**2}] [expr {$w*$f**3}]]
        lappend rhs [expr {$w*(2.0 - 3.0*$f + 0.5*$f**2 + 1e-3*$f**3)}]
    }
    set worst 0.0
    foreach value [loopgain::solve_least_squares $rows $rhs] reference {2.0 -3.0 0.5 1e-3} {
        set worst [expr {max($worst, [relative_error $value $reference])}]
    }
    expr {$worst < 1e-10}
} -result 1

# columns of length 2 and 0.5 scale to unit length, where damping 3 divides by 4
test least-squares-damped {damping acts on the scaled columns} -body {
    set x [loopgain::solve_least_squares {{2.0 0.0} {0.0 0.5}} {2.0 4.0} 3.0]
    list [expr {[relative_error [lindex $x 0] 0.25] < 1e-12}] [expr {[relative_error [lindex $x 1] 2.0] < 1e-12}]
} -result {1 1}

foreach {name rows rhs pattern} {
    row-length {{1.0 2.0} {2.0}} {1.0 2.0} {*rows differ in length}
    rhs-length {{1.0 2.0} {2.0 1.0}} {1.0 2.0 3.0} {*2 rows but 3 right-hand values}
    zero-column {{1.0 0.0} {2.0 0.0} {3.0 0.0}} {1.0 2.0 3.0} {*column 1 is zero}
    rank {{1.0 2.0} {2.0 4.0} {3.0 6.0}} {1.0 2.0 3.0} {*rank deficient}
    short {{1.0 2.0 3.0}} {1.0} {*fewer equations than unknowns}
    one-unknown {{1.0} {2.0}} {1.0 2.0} {*at least two unknowns}
    text {{1.0 abc} {2.0 1.0}} {1.0 2.0} {*expected floating-point number*}
} {
    test least-squares-error-$name "rejects $rows" -body {
        loopgain::solve_least_squares $rows $rhs
    } -returnCodes error -match glob -result $pattern
}

# rational fit

proc check_fit {result expected} {
    set failures {}
    dict for {key value} $expected {
        if {![dict exists $result $key]} {
            lappend failures "$key missing"
        } elseif {[string is double -strict $value]} {
            if {[relative_error [dict get $result $key] $value] > 0.01} {
                lappend failures "$key [dict get $result $key] against $value"
            }
        } elseif {[dict get $result $key] ne $value} {
            lappend failures "$key [dict get $result $key] against $value"
        }
    }
    return $failures
}

proc fit_case {a0 zeros poles} {
    set freq [sweep 0.01 50e6 20]
    set data [transfer $freq $a0 $zeros $poles]
    set result [loopgain::fit $freq $data]
    set ugf [dict get [loopgain::phase_margin $freq $data] ugf_hz]
    list $result [loopgain::fit_errors $freq $data [dict get $result curve] $ugf]
}

test fit-complex-poles {recovers a complex pole pair and two real zeros} -body {
    lassign [fit_case 1e4 {{real 3e6} {real 8e6}} {{real 10.0} {complex 5e6 0.7}}] result errors
    list [check_fit $result {a0 1e4 fp1_hz 10.0 poles complex fn_hz 5e6 q 0.7
            zeros real fz1_hz 3e6 fz2_hz 8e6}] \
        [expr {[dict get $errors db] < 0.05}] [expr {[dict get $errors deg] < 0.5}]
} -result {{} 1 1}

test fit-real-poles {recovers two real poles and a right-half-plane zero} -body {
    lassign [fit_case 3e3 {{real 4e6} {real -20e6}} {{real 50.0} {real 2e6} {real 9e6}}] result errors
    list [check_fit $result {a0 3e3 fp1_hz 50.0 poles real fp2_hz 2e6 fp3_hz 9e6
            zeros real fz1_hz 4e6 fz2_hz -20e6}] \
        [expr {[dict get $errors db] < 0.05}] [expr {[dict get $errors deg] < 0.5}]
} -result {{} 1 1}

test fit-complex-zeros {recovers a complex zero pair} -body {
    lassign [fit_case 3e3 {{complex 3e6 1.5}} {{real 500.0} {complex 6e6 0.6}}] result errors
    list [check_fit $result {a0 3e3 fp1_hz 500.0 poles complex fn_hz 6e6 q 0.6
            zeros complex fz_hz 3e6 qz 1.5}] \
        [expr {[dict get $errors db] < 0.05}] [expr {[dict get $errors deg] < 0.5}]
} -result {{} 1 1}

test fit-error-zero {a zero data point is an error} -body {
    set freq [sweep 1.0 1e6 5]
    set data [transfer $freq 100.0 {} {{real 10.0}}]
    lset data 3 {0.0 0.0}
    loopgain::fit $freq $data
} -returnCodes error -match glob -result {*zero at some frequency}

test fit-error-short {too few points is an error} -body {
    loopgain::fit {1.0 2.0 3.0} {{1.0 0.0} {1.0 0.0} {1.0 0.0}}
} -returnCodes error -match glob -result {*at least six*}

# fit errors

test fit-errors-band {only the band up to 3 f_u is judged} -body {
    set freq {1.0 10.0 100.0 1000.0}
    set measured {{1.0 0.0} {1.0 0.0} {1.0 0.0} {1.0 0.0}}
    set gain [expr {10.0**(1.0/20.0)}]
    set turn [expr {-350.0*acos(-1.0)/180.0}]
    set fitted [list [list $gain 0.0] [list [expr {cos($turn)}] [expr {sin($turn)}]] {1.0 0.0} {5.0 5.0}]
    set errors [loopgain::fit_errors $freq $measured $fitted 40.0]
    list [format %.6f [dict get $errors db]] [format %.6f [dict get $errors deg]]
} -result {1.000000 10.000000}

test fit-errors-empty-band {a band with no point is an error} -body {
    loopgain::fit_errors {10.0 20.0} {{1.0 0.0} {1.0 0.0}} {{1.0 0.0} {1.0 0.0}} 1.0
} -returnCodes error -match glob -result {*no frequency point*}

# worst ratio

test ratio-1 {factor 2 with the fitted value high} -body {
    loopgain::worst_ratio {{1.0 1.0} {2e6 1e6} {3.0 3.3}}
} -result 2.0

test ratio-2 {factor 2 with the hand value high} -body {
    loopgain::worst_ratio {{1.0 1.1} {-1e6 -2e6} {3.0 3.0}}
} -result 2.0

foreach {name pairs pattern} {
    zero-fitted {{0.0 1.0}} {*not a nonzero number}
    zero-hand {{1.0 0}} {*not a nonzero number}
    sign {{1e6 -1e6}} {*opposite sign}
    missing {{1.0 2.0} {3.0}} {*not a pair*}
    empty-value {{1.0 {}}} {*not a nonzero number}
    text {{1.0 abc}} {*not a nonzero number}
    none {} {*no value pairs*}
} {
    test ratio-error-$name "rejects $pairs" -body {
        loopgain::worst_ratio $pairs
    } -returnCodes error -match glob -result $pattern
}

cleanupTests
