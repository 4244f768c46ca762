#!/usr/bin/env tclsh

package require Tcl 8.6

namespace eval datasheet {
    variable scripts [file dirname [file normalize [info script]]]
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable suffixes {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15}
    variable vout_low 1.17
    variable vout_high 1.23
    variable startup_band_pct 2.0
    variable leaves {wacrail_core wacrail_pass wacrail_div}
    variable leaf_names {wacrail_core core wacrail_pass "pass device" wacrail_div divider}

    # sign-off configurations, each with the words that introduce its table
    variable configurations {
        wacrail Regulator
        wacrail_core "Drawn core alone"
        wacrail_pass "Drawn pass device alone"
        wacrail_div "Drawn divider alone"
        wacrail_macro "Whole macro as drawn"
    }

    # the datasheet's sections on transients, with their benches
    variable transients {
        line-transient linestep
        dropout-exit dropexit
        restart {restart brownout}
        load-step fullstep
        enable enable
    }

    # the worst conditions of the dropout exit and the full load step
    variable transient_plot {
        dropexit_at {vdd 1.95 iload 1e-2 cload 1e-10}
        dropexit_dip 1.3
        dropexit_window {38e-6 62e-6}
        fullstep_at {cload 1e-11}
        fullstep_window {58e-6 92e-6}
    }

    variable headings {
        name Row bench Bench about Characteristic limit Limit owner "Limit set by"
        least Least typical Typical worst Worst greatest Greatest unit Unit where "Worst at"
        source Netlist status Status
    }
    variable columns {name bench about limit owner least typical worst greatest unit source status}
    variable transient_columns {name about limit owner least typical worst where unit status}
    variable readme_columns {name about limit worst unit where status}
}

source [file join $datasheet::scripts modelfit.tcl]
source [file join $datasheet::scripts datasheet runs.tcl]
source [file join $datasheet::scripts datasheet tables.tcl]
source [file join $datasheet::scripts datasheet plots.tcl]
source [file join $datasheet::scripts datasheet mismatch.tcl]
source [file join $datasheet::scripts datasheet layout.tcl]
source [file join $datasheet::scripts datasheet model.tcl]

# characteristics of one sign-off run, with its configuration read from the
# tree that made the run
proc datasheet::run_rows {runs name} {
    set out [file join $runs $name]
    set configuration [readers::configuration signoff/$name.toml [root $out]]
    characteristics $out $configuration [netlist_text $out 1]
}

proc datasheet::run_title {runs name} {
    set out [file join $runs $name]
    return "``signoff run signoff/$name.toml`` on commit [commit $out], [netlist_text $out]"
}

proc datasheet::fill_tables {document runs lef} {
    variable configurations
    variable columns
    variable transients
    variable transient_columns
    set text [readers::text $document]
    set regulator [file join $runs wacrail]
    require_extracted $regulator

    # characteristics, the transients apart
    set steady [concat {*}[dict values $transients]]
    set content ""
    dict for {name title} $configurations {
        set rows [run_rows $runs $name]
        if {$name eq "wacrail"} {
            set regulator_rows $rows
            set rows [rows_of $rows $steady 0]
        }
        append content "$title, [run_title $runs $name]:\n\n" [rst_list_table [row_table $rows $columns]] \n
    }
    set text [replace_section $text characteristics $content]

    dict for {section benches} $transients {
        set rows [rows_of $regulator_rows $benches]
        if {[llength $rows] == 0} {
            error "the regulator's run holds no rows of [join $benches {, }]"
        }
        set content "[run_title $runs wacrail]:\n\n[rst_list_table [row_table $rows $transient_columns]]"
        set text [replace_section $text $section $content]
    }

    # model
    lassign [model_tables $regulator] parameters comparisons
    set intro "Model bench of [run_title $runs wacrail], 100 pF:\n\n"
    set text [replace_section $text model-agreement "$intro[rst_list_table $comparisons]"]
    set text [replace_section $text model-parameters "$intro[rst_list_table $parameters]"]

    # layout
    set macro [file join $runs wacrail_macro]
    lassign [layout_tables $lef [list wacrail_core [file join $runs wacrail_core] \
            wacrail_pass [file join $runs wacrail_pass] wacrail_div [file join $runs wacrail_div] \
            wacrail $macro]] size areas pins
    set content "``build/lef/[file tail $lef]`` from ``make layout`` on commit [commit $macro]: $size.\n\n"
    append content "Drawn areas, from the sign-off runs of the same commit:\n\n" [rst_list_table $areas] \n
    append content "Pins:\n\n" [rst_list_table $pins]
    set text [replace_section $text layout $content]
    write_file $document $text
}

# the verdict of each configuration and the specification's rows of the regulator
proc datasheet::fill_readme {document runs} {
    variable configurations
    variable readme_columns
    set regulator [file join $runs wacrail]
    require_extracted $regulator
    set verdicts [list {Configuration Command Verdict}]
    dict for {name title} $configurations {
        set path [file join $runs $name report.json]
        set report [::json::json2dict [readers::text $path]]
        if {![dict exists $report verdict]} {
            error "$path holds no verdict"
        }
        lappend verdicts [list $title "``signoff run signoff/$name.toml``" "SIGNOFF [dict get $report verdict]"]
    }
    set rows [lmap row [run_rows $runs wacrail] {
        if {[dict get $row owner] ne "specification"} {
            continue
        }
        set row
    }]
    set content "Sign-off runs of commit [commit $regulator], with [netlist_text $regulator]\
            in the regulator's rows:\n\n[markdown_table $verdicts]\n"
    append content "The specification's rows of the regulator:\n\n" [markdown_table [row_table $rows $readme_columns]]
    write_file $document [replace_section [readers::text $document] results $content datasheet 1]
}

proc datasheet::main {arguments} {
    set usage "usage: datasheet.tcl plots RUNS LOADS PLOTDIR | tables DATASHEET RUNS LEF | readme README RUNS\
 | mismatch OUT SAMPLES PLOTDIR CORNER:VDD ... | summary DATASHEET SUMMARY"
    set arguments [lassign $arguments command]
    switch -- $command {
        plots {
            if {[llength $arguments] != 3} {
                error $usage
            }
            lassign $arguments runs loads plots
            set regulator [file join $runs wacrail]
            file mkdir $plots
            foreach plot {loop loadstep startup psr model transient} {
                ${plot}_plot $regulator "signoff run signoff/wacrail.toml, bench" $plots
            }
            loadreg_plot $loads "signoff sim signoff/wacrail.toml" $plots
        }
        tables {
            if {[llength $arguments] != 3} {
                error $usage
            }
            fill_tables {*}$arguments
        }
        readme {
            if {[llength $arguments] != 2} {
                error $usage
            }
            fill_readme {*}$arguments
        }
        mismatch {
            if {[llength $arguments] < 4 || ![string is integer -strict [lindex $arguments 1]]} {
                error $usage
            }
            set conditions [lassign $arguments out samples plots]
            file mkdir $plots
            set failed [mismatch_summary $out $samples $plots $conditions]
            if {$failed} {
                puts stderr "datasheet: $failed mismatch runs gave no value"
                return 1
            }
        }
        summary {
            if {[llength $arguments] != 2} {
                error $usage
            }
            lassign $arguments document summary
            write_file $document [replace_section [readers::text $document] mismatch \
                    [summary_block $summary] mismatch]
        }
        default {
            error $usage
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} status]} {
        puts stderr "datasheet: $status"
        exit 1
    }
    exit $status
}
