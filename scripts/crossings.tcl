#!/usr/bin/env tclsh

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] datasheet.tcl]

namespace eval crossings {
    variable steady {
        function "Output (V)" %.3f phase_margin "Phase margin (deg)" %.1f
        phase_margin_inner "Inner margin (deg)" %.1f loop_dc_gain "DC loop gain (dB)" %.1f
        startup_settle "Settling (%)" %.2f startup_peak "Peak (V)" %.3f
        bias_unit "Unit source (uA)" %.2f softstart_release "rs at release (mV)" %.1f
    }
    variable transient {
        brownout_peak "Brownout peak (V)" %.3f brownout_second "Brownout fall after (mV)" %.1f
        dropexit_peak "Dropout exit peak (V)" %.3f linestep_low "Line step low (V)" %.3f
        linestep_peak "Line step peak (V)" %.3f fullstep_undershoot "Load step under (mV)" %.0f
        fullstep_overshoot "Load step over (mV)" %.0f enable_peak "Enable peak (V)" %.3f
        enable_off_corners "Off current (uA)" %.3g
    }
}

# the worst value of each row in one corner's log: "row NAME, STATUS: VALUE UNIT ..."
proc crossings::rows {path} {
    set figures {}
    foreach line [split [readers::text $path] \n] {
        if {![regexp {^row ([a-z0-9_]+), ([^:]+): (\S+) } $line -> name status value]} {
            continue
        }
        if {[string match "not measured*" $status]} {
            error "crossings: $path: row $name was not measured"
        }
        dict set figures $name [readers::number $value "$path: row $name"]
    }
    return $figures
}

proc crossings::table {columns corners logs} {
    set header [list Corner]
    foreach {name title format} $columns {
        lappend header $title
    }
    set table [list $header]
    foreach corner $corners {
        set log [file join $logs $corner.log]
        set figures [rows $log]
        set line [list $corner]
        foreach {name title format} $columns {
            if {![dict exists $figures $name]} {
                error "crossings: $log has no row $name"
            }
            lappend line [format $format [dict get $figures $name]]
        }
        lappend table $line
    }
    return $table
}

proc crossings::main {arguments} {
    variable steady
    variable transient
    if {[llength $arguments] < 3} {
        error "usage: crossings.tcl DOCUMENT LOGS CORNER ..."
    }
    set corners [lassign $arguments document logs]
    set run [file join $logs [lindex $corners 0]]
    set content "``make crossings`` on commit [datasheet::commit $run], [datasheet::netlist_text $run].\n\n"
    append content [datasheet::rst_list_table [table $steady $corners $logs]] \n
    append content [datasheet::rst_list_table [table $transient $corners $logs]]
    set text [datasheet::replace_section [readers::text $document] results $content crossings]
    datasheet::write_file $document $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
