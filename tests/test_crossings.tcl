package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts crossings.tcl]

test rows-1 {the worst value of each row, with or without a note on the netlists} -body {
    crossings::rows [file join $cases crossing.log]
} -result {bias_unit 0.7312 softstart_release 2.5 phase_margin 72.04}

test rows-error-unmeasured {a row that was not measured is an error} -body {
    crossings::rows [file join $cases crossing_unmeasured.log]
} -returnCodes error -match glob -result {*row phase_margin was not measured}

test table-error-missing {a corner without one of the table's rows is an error} -body {
    crossings::table {function "Output (V)" %.3f} crossing $cases
} -returnCodes error -match glob -result {*crossing.log has no row function}

test table-1 {one line a corner, formatted} -body {
    crossings::table {bias_unit "Unit source (uA)" %.2f phase_margin "Phase margin (deg)" %.1f} crossing $cases
} -result {{Corner {Unit source (uA)} {Phase margin (deg)}} {crossing 0.73 72.0}}

cleanupTests
