#!/usr/bin/env tclsh
# usage: tclsh scripts/margin.tcl FILE ?TAG?
# FILE comes from ngspice's wrdata with wr_singlescale and wr_vecnames set and
# holds exactly two complex vectors, Tv then Ti, so its five columns are
# frequency, Re Tv, Im Tv, Re Ti and Im Ti. Tv and Ti follow the sign
# convention of loopgain::middlebrook. dc_gain_db is |T| at the first
# frequency of the sweep. A TAG names a second loop, so that the figures read
# pm_TAG_deg, ugf_TAG_hz and dc_gain_TAG_db.

source [file join [file dirname [file normalize [info script]]] loopgain.tcl]

if {$argc < 1 || $argc > 2 || ($argc == 2 && ![regexp {^[a-z]+$} [lindex $argv 1]])} {
    puts stderr "usage: tclsh margin.tcl FILE ?TAG?"
    exit 1
}
set tag [expr {$argc == 2 ? "_[lindex $argv 1]" : ""}]

if {[catch {
    set table [loopgain::read_wrdata [lindex $argv 0] 2]
    lassign [dict get $table vectors] tv ti
    set loop [loopgain::middlebrook $tv $ti]
    set result [loopgain::phase_margin [dict get $table freq] $loop]
    set gain_db [expr {20.0*log10([loopgain::cabs [lindex $loop 0]])}]
} message]} {
    puts stderr "margin.tcl: $message"
    exit 1
}

puts [format "pm%s_deg = %.6g" $tag [dict get $result pm_deg]]
puts [format "ugf%s_hz = %.6g" $tag [dict get $result ugf_hz]]
puts [format "dc_gain%s_db = %.6g" $tag $gain_db]
exit 0
