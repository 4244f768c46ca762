package require tcltest 2
namespace import tcltest::*

configure {*}$argv -testdir [file dirname [file normalize [info script]]] -file test_*.tcl

# totals are read inside cleanupTests, before it clears them
set totals {0 0 0 0}
set reported 0
trace add variable tcltest::numTests(Total) write {apply {args {incr ::reported}}}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    variable numTestFiles
    set ::totals [list $numTests(Passed) $numTests(Failed) $numTestFiles $::reported]
}

set status [runAllTests]
trace remove variable tcltest::numTests(Total) write {apply {args {incr ::reported}}}

# a test file that dies before its own summary counts as one failure
lassign $totals passed failed files reports
incr failed [expr {max(0, $files - $reports)}]
puts "$passed passed, $failed failed"
exit [expr {$status || $failed > 0 || $passed == 0}]
