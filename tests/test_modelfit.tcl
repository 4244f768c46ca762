package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts modelfit.tcl]

# helpers

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

proc case {name} {
    file join $::cases $name
}

proc linspace {start stop count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values [expr {$start + ($stop - $start)*$k/($count - 1.0)}]
    }
    return $values
}

# pass device sweep on the characterization grid, 5 mV steps of vsg
proc pass_sweep {params vin temp_c} {
    set vsg_list {}
    set vsd_list {}
    set id_list {}
    set steps [expr {int(round($vin/0.005))}]
    foreach vsd {0.02 0.05 0.1 0.2 0.3 0.45 0.6 0.75} {
        for {set k 0} {$k <= $steps} {incr k} {
            set vsg [expr {0.005*$k}]
            lappend vsg_list $vsg
            lappend vsd_list $vsd
            lappend id_list [modelfit::pass_current $params $vsg $vsd $temp_c]
        }
    }
    list $vsg_list $vsd_list $id_list
}

proc recovered {params vin temp_c} {
    set fit [modelfit::pass_fit {*}[pass_sweep $params $vin $temp_c] $temp_c]
    set worst 0.0
    dict for {key value} $params {
        set worst [expr {max($worst, abs([dict get $fit $key]/$value - 1.0))}]
    }
    list [expr {$worst < 0.02}] [expr {[dict get $fit err_pct] < 0.5}] \
            [expr {[dict get $fit gm_err_pct] < 0.5}]
}

set typical {is 1e-3 vt 0.5 n 1.5 lambda 0.1 theta 0.2 sigma 0.0 m 1.5}

# pass device current

test pass-current-1 {one point against a value worked by hand} -body {
    near [modelfit::pass_current $typical 0.9 0.3 27] 0.025228301720478511 1e-12
} -result 1

test pass-current-2 {deep weak inversion rises as exp(vsg/(N ut))} -body {
    set params [dict replace $typical vt 2.0]
    set low [modelfit::pass_current $params 0.0 0.5 27]
    set high [modelfit::pass_current $params 0.05 0.5 27]
    set ut [expr {8.617333262e-5*300.15}]
    list [expr {$low > 0.0}] [near [expr {$high/$low}] [expr {exp(0.05/(1.5*$ut))}] 1e-7]
} -result {1 1}

test pass-current-3 {no current without drain voltage} -body {
    list [modelfit::pass_current $typical 0.9 0.0 27] [modelfit::pass_current $typical 0.2 0 -40]
} -result {0.0 0.0}

test pass-current-4 {current grows with temperature in weak inversion} -body {
    expr {[modelfit::pass_current $typical 0.2 0.3 125] > [modelfit::pass_current $typical 0.2 0.3 -40]}
} -result 1

test pass-current-5 {a missing parameter fails} -body {
    modelfit::pass_current [dict remove $typical theta] 0.9 0.3 27
} -returnCodes error -match glob -result {*lack "theta"*}

test pass-current-6 {a non-numeric parameter fails} -body {
    modelfit::pass_current [dict replace $typical n nan] 0.9 0.3 27
} -returnCodes error -match glob -result {*not a finite number*}

test pass-current-7 {the threshold falls with the drain voltage by SIGMA} -body {
    set lowered [dict replace $typical sigma 0.1]
    set shifted [dict replace $typical vt 0.47]
    near [modelfit::pass_current $lowered 0.9 0.3 27] [modelfit::pass_current $shifted 0.9 0.3 27] 1e-12
} -result 1

test pass-current-8 {M sets where the reverse current fades} -body {
    set early [dict replace $typical m 3.0]
    set late [dict replace $typical m 0.75]
    list [expr {[modelfit::pass_current $early 0.9 0.1 27] > [modelfit::pass_current $typical 0.9 0.1 27]}] \
        [expr {[modelfit::pass_current $late 0.9 0.1 27] < [modelfit::pass_current $typical 0.9 0.1 27]}]
} -result {1 1}

# pass device fit

test pass-fit-1 {recovers a typical set at 27 C} -body {
    recovered {is 2e-3 vt 0.75 n 1.8 lambda 0.3 theta 0.8 sigma 0.1 m 1.3} 1.8 27
} -result {1 1 1}

test pass-fit-2 {recovers a low-threshold set at 125 C} -body {
    recovered {is 4e-4 vt 0.42 n 1.3 lambda 0.08 theta 2.5 sigma 0.05 m 1.1} 1.5 125
} -result {1 1 1}

test pass-fit-3 {the start point follows the data} -body {
    set result {}
    foreach {params vin temp_c} {
        {is 2e-3 vt 0.75 n 1.8 lambda 0.3 theta 0.8 sigma 0.0 m 1.8} 1.8 27
        {is 4e-4 vt 0.42 n 1.3 lambda 0.08 theta 2.5 sigma 0.0 m 1.3} 1.5 125
    } {
        set curves [modelfit::curves {*}[pass_sweep $params $vin $temp_c]]
        lassign [modelfit::pass_start $curves [modelfit::thermal_voltage $temp_c]] vt n lambda
        lappend result [expr {abs($vt - [dict get $params vt]) < 0.1}] \
                [near $n [dict get $params n] 0.05] [near $lambda [dict get $params lambda] 0.05]
    }
    return $result
} -result {1 1 1 1 1 1}

test pass-fit-4 {reports the error of a model that misses the data} -body {
    lassign [pass_sweep $typical 1.8 27] vsg_list vsd_list id_list
    set scaled {}
    foreach vsg $vsg_list id $id_list {
        lappend scaled [expr {$id*(1.0 + 0.2*sin(8.0*$vsg))}]
    }
    set fit [modelfit::pass_fit $vsg_list $vsd_list $scaled 27]
    list [expr {[dict get $fit err_pct] > 5.0}] [expr {[dict get $fit gm_err_pct] > 10.0}]
} -result {1 1}

test pass-fit-5 {lists of unequal length fail} -body {
    modelfit::pass_fit {0.5 0.6} {0.3 0.3} {1e-3} 27
} -returnCodes error -match glob -result {*differ in length*}

test pass-fit-6 {a nan current fails} -body {
    lassign [pass_sweep $typical 1.8 27] vsg_list vsd_list id_list
    modelfit::pass_fit $vsg_list $vsd_list [lreplace $id_list 200 200 nan] 27
} -returnCodes error -match glob -result {*"nan", not a finite number*}

test pass-fit-7 {a single drain voltage fails} -body {
    set vsg_list [linspace 0.0 1.8 361]
    set id_list {}
    foreach vsg $vsg_list {
        lappend id_list [modelfit::pass_current $typical $vsg 0.3 27]
    }
    modelfit::pass_fit $vsg_list [lrepeat 361 0.3] $id_list 27
} -returnCodes error -match glob -result {*two vsd values*}

test pass-fit-8 {currents outside the fit window fail} -body {
    modelfit::pass_fit {0.1 0.2 0.1 0.2} {0.3 0.3 0.6 0.6} {1e-9 2e-9 1e-9 2e-9} 27
} -returnCodes error -match glob -result {*points lie between*}

# wrdata reader

test read-table-1 {reads the named vectors of a transient} -body {
    set table [modelfit::read_table [case table_rc.txt] {v(out) time}]
    list [dict keys $table] [llength [dict get $table time]] \
            [lindex [dict get $table time] 4] [lindex [dict get $table v(out)] 4]
} -result {{v(out) time} 9 2e-6 0.62516635}

test read-table-2 {a missing vector fails} -body {
    modelfit::read_table [case table_rc.txt] {time v(x)}
} -returnCodes error -match glob -result {*no vector "v(x)"*}

test read-table-3 {a missing file fails} -body {
    modelfit::read_table [case table_absent.txt] {time}
} -returnCodes error -match glob -result {*cannot read*}

test read-table-4 {an empty file fails} -body {
    modelfit::read_table [case table_empty.txt] {time}
} -returnCodes error -match glob -result {*is empty*}

test read-table-5 {a header without rows fails} -body {
    modelfit::read_table [case table_header_only.txt] {time}
} -returnCodes error -match glob -result {*no data*}

test read-table-6 {a nan field fails} -body {
    modelfit::read_table [case table_nan.txt] {time}
} -returnCodes error -match glob -result {*line 5 has a non-numeric field "nan"*}

test read-table-7 {a non-numeric field fails} -body {
    modelfit::read_table [case table_non_numeric.txt] {time}
} -returnCodes error -match glob -result {*line 6 has a non-numeric field "0.62x"*}

test read-table-8 {a short row fails} -body {
    modelfit::read_table [case table_short_row.txt] {time}
} -returnCodes error -match glob -result {*line 7 has 2 columns, expected 3*}

test read-table-9 {a repeated scale fails} -body {
    modelfit::read_table [case table_repeated.txt] {v(in)}
} -returnCodes error -match glob -result {*repeats "time"*}

test read-table-10 {a file without a header fails} -body {
    set path [file join [temporaryDirectory] modelfit_bare.txt]
    set channel [open $path w]
    puts $channel " 0.0 1.0\n 1.0 2.0"
    close $channel
    modelfit::read_table $path {time}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*no wr_vecnames header*}

test read-table-11 {no vector asked fails} -body {
    modelfit::read_table [case table_rc.txt] {}
} -returnCodes error -match glob -result {*no vector names*}

# crossings and interpolation

set ramp_times {0 1 2 3 4 5 6 7 8 9 10}
set ramp_values {0.0 0.2 0.4 0.6 0.8 1.0 0.8 0.6 0.4 0.2 0.0}

test crossing-1 {rising edge of a ramp} -body {
    near [modelfit::crossing $ramp_times $ramp_values 0.3 rise] 1.5 1e-12
} -result 1

test crossing-2 {falling edge of a ramp} -body {
    near [modelfit::crossing $ramp_times $ramp_values 0.3 fall] 8.5 1e-12
} -result 1

test crossing-3 {the search starts at the given time} -body {
    list [near [modelfit::crossing $ramp_times $ramp_values 0.7 fall 6.2] 6.5 1e-12] \
            [near [modelfit::crossing $ramp_times $ramp_values 0.3 rise 1.2] 1.5 1e-12]
} -result {1 1}

test crossing-4 {a crossing before the start time is skipped} -body {
    modelfit::crossing $ramp_times $ramp_values 0.3 rise 1.6
} -returnCodes error -match glob -result {*no rise crossing*}

test crossing-5 {a level never reached fails} -body {
    modelfit::crossing $ramp_times $ramp_values 1.1 rise
} -returnCodes error -match glob -result {*no rise crossing*}

test crossing-6 {an unknown edge fails} -body {
    modelfit::crossing $ramp_times $ramp_values 0.3 up
} -returnCodes error -match glob -result {*rise or fall*}

test crossing-7 {empty lists fail} -body {
    modelfit::crossing {} {} 0.3 rise
} -returnCodes error -match glob -result {*at least two samples*}

test crossing-8 {a garbled value fails} -body {
    modelfit::crossing $ramp_times [lreplace $ramp_values 3 3 -nan] 0.3 rise
} -returnCodes error -match glob -result {*not a finite number*}

test crossing-9 {lists of unequal length fail} -body {
    modelfit::crossing $ramp_times [lrange $ramp_values 1 end] 0.3 rise
} -returnCodes error -match glob -result {*11 times but 10 values*}

test value-at-1 {interpolates inside the record and at its ends} -body {
    list [near [modelfit::value_at $ramp_times $ramp_values 2.25] 0.45 1e-12] \
            [near [modelfit::value_at $ramp_times $ramp_values 5.5] 0.9 1e-12] \
            [modelfit::value_at $ramp_times $ramp_values 0] \
            [modelfit::value_at $ramp_times $ramp_values 10]
} -result {1 1 0.0 0.0}

test value-at-2 {a time outside the record fails} -body {
    modelfit::value_at $ramp_times $ramp_values 10.5
} -returnCodes error -match glob -result {*outside the record*}

test value-at-3 {decreasing times fail} -body {
    modelfit::value_at {0 2 1 3} {0 1 2 3} 1.5
} -returnCodes error -match glob -result {*times decrease*}

test value-at-4 {a single sample fails} -body {
    modelfit::value_at {0} {1} 0
} -returnCodes error -match glob -result {*at least two samples*}

# settling

# step from zero at t0 towards 1.2 V with tau = 2 us, 10 ns samples
proc exponential_step {t0 tau} {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {1e-8*$k}]
        lappend times $t
        lappend values [expr {$t < $t0 ? 0.0 : 1.2*(1.0 - exp(-($t - $t0)/$tau))}]
    }
    list $times $values
}

test settle-1 {exponential approach settles at t0 + tau ln(1/band)} -body {
    lassign [exponential_step 1e-6 2e-6] times values
    near [modelfit::settle_time $times $values 1.2 0.01] [expr {1e-6 + 2e-6*log(100.0)}] 1e-4
} -result 1

test settle-2 {a record that never leaves the band settles at its start} -body {
    modelfit::settle_time {1 2 3} {1.19 1.2 1.21} 1.2 0.01
} -result 1.0

test settle-3 {last exit from above, after an undershoot} -body {
    near [modelfit::settle_time {0 1 2 3 4} {0.0 0.7 1.3 1.0 1.0} 1.0 0.05] [expr {2.0 + 0.25/0.3}] 1e-12
} -result 1

test settle-4 {last exit from below, after an overshoot} -body {
    near [modelfit::settle_time {0 1 2 3 4} {0.0 1.3 0.8 1.0 1.0} 1.0 0.05] 2.75 1e-12
} -result 1

test settle-5 {a record that ends outside the band fails} -body {
    modelfit::settle_time {0 1 2 3} {0.0 0.9 1.0 1.1} 1.0 0.05
} -returnCodes error -match glob -result {*ends outside the band*}

test settle-6 {a negative band fails} -body {
    modelfit::settle_time {0 1 2 3} {0.0 0.9 1.0 1.0} 1.0 -0.05
} -returnCodes error -match glob -result {*positive band*}

test settle-7 {a zero target fails} -body {
    modelfit::settle_time {0 1 2 3} {1.0 0.1 0.0 0.0} 0.0 0.05
} -returnCodes error -match glob -result {*nonzero target*}

test settle-8 {a garbled record fails} -body {
    modelfit::settle_time {0 1 2 x} {0.0 0.9 1.0 1.0} 1.0 0.05
} -returnCodes error -match glob -result {*"x", not a finite number*}

# windows and the load step

# 1.2 V, a 32 mV dip from 10 us to a level 2 mV lower, then a 42 mV rise from 20 us
proc step_record {} {
    set times {}
    set values {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {1e-8*$k}]
        set v 1.2
        if {$t > 10e-6} {
            set v [expr {$v - 0.03*exp(-($t - 10e-6)/1e-6)*($t - 10e-6)/1e-6*exp(1.0) - 0.002}]
        }
        if {$t > 20e-6} {
            set v [expr {$v + 0.04*exp(-($t - 20e-6)/1e-6)*($t - 20e-6)/1e-6*exp(1.0) + 0.002}]
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

test window-1 {least, greatest and mean of a ramp} -body {
    set window [modelfit::window {0 1 2 3 4} {0 1 2 3 4} 1 3]
    list [dict get $window low] [dict get $window high] [dict get $window mean]
} -result {1 3 2.0}

test window-2 {the mean is weighted by time} -body {
    dict get [modelfit::window {0 1 3} {0 1 1} 0 3] mean
} -result [expr {2.5/3}]

test window-3 {a window with one sample fails} -body {
    modelfit::window {0 1 2} {0 1 2} 0.5 1.5
} -returnCodes error -match glob -result {*fewer than two samples*}

test load-step-1 {undershoot and overshoot of a known record} -body {
    set figures [modelfit::load_step {*}[step_record] 10e-6 20e-6 30e-6]
    list [near [dict get $figures vout_dc] 1.2 1e-9] \
        [near [dict get $figures undershoot_mv] 32.0 1e-2] \
        [near [dict get $figures overshoot_mv] 42.0 1e-2]
} -result {1 1 1}

test load-step-2 {a step taken at the wrong edges does not give the same figures} -body {
    set figures [modelfit::load_step {*}[step_record] 20e-6 10e-6 30e-6]
} -returnCodes error -match glob -result {*fewer than two samples*}

test load-step-3 {a garbled record fails} -body {
    lassign [step_record] times values
    modelfit::load_step $times [lreplace $values 5 5 x] 10e-6 20e-6 30e-6
} -returnCodes error -match glob -result {*not a finite number*}

# printed figures

test figures-1 {printed figures by name, measure lines left alone} -body {
    set text "v_light = 1.1975e+00 from= 5.6e-05 to= 6.0e-05\nvout_min = 1.1971580000e+00\nvout_max = 1.197513e+00\n"
    modelfit::log_figures $text {vout_min vout_max} run.log
} -result {vout_min 1.197158 vout_max 1.197513}

foreach {name text pattern} {
    missing "vout_min = 1.19\n" {*prints no vout_max}
    twice "vout_min = 1.19\nvout_max = 1.2\nvout_max = 1.21\n" {*prints vout_max more than once}
    nan "vout_min = 1.19\nvout_max = nan\n" {*"nan", not a finite number}
} {
    test figures-error-$name "rejects a log where a figure is $name" -body {
        modelfit::log_figures $text {vout_min vout_max} run.log
    } -returnCodes error -match glob -result $pattern
}

# relative error

test error-pct-1 {the reference is the second argument} -body {
    list [near [modelfit::error_pct 1.1 1.0] 10.0 1e-12] [near [modelfit::error_pct 1.0 1.1] [expr {10.0/1.1}] 1e-12] \
            [near [modelfit::error_pct -0.9 -1.0] 10.0 1e-12]
} -result {1 1 1}

test error-pct-2 {a zero reference fails} -body {
    modelfit::error_pct 1.0 0.0
} -returnCodes error -match glob -result {*zero reference*}

test error-pct-3 {a non-numeric reference fails} -body {
    modelfit::error_pct 1.0 nan
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
