#!/usr/bin/env tclsh

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] modelfit.tcl]

namespace eval datasheet {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable suffixes {t 12 g 9 meg 6 k 3 m -3 u -6 n -9 p -12 f -15}
    variable vout_low 1.17
    variable vout_high 1.23
    variable startup_band_pct 2.0
}

proc datasheet::number {text what} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        error "datasheet: $what \"$text\" is not a number"
    }
    expr {double($text)}
}

proc datasheet::numbers {values what} {
    set result {}
    foreach value $values {
        lappend result [number $value $what]
    }
    return $result
}

# reading

proc datasheet::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "datasheet: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "datasheet: $path is empty"
    }
    return $text
}

# rows of exactly width numbers, blank lines skipped
proc datasheet::parse_columns {text width what} {
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            error "datasheet: $what line $number has [llength $fields] columns, expected $width"
        }
        lappend rows [numbers $fields "$what line $number"]
    }
    if {[llength $rows] < 2} {
        error "datasheet: $what holds fewer than two rows"
    }
    return $rows
}

proc datasheet::read_columns {path width} {
    parse_columns [read_text $path] $width $path
}

# values.csv rows of one specification row, as {where value} pairs
proc datasheet::csv_rows {text row what} {
    set result {}
    set lines [split [string trim $text] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "datasheet: $what has no values.csv header"
    }
    foreach line [lrange $lines 1 end] {
        set line [string trim $line]
        if {![regexp {^([^,"]+),("[^"]*"|[^,"]*),([^,"]+),([^,"]*),([^,"]*)$} $line -> name where value]} {
            error "datasheet: $what has an unparsed line \"$line\""
        }
        if {$name eq $row} {
            lappend result [list [string trim $where \"] [number $value "$what $row"]]
        }
    }
    if {[llength $result] == 0} {
        error "datasheet: $what holds no $row row"
    }
    return $result
}

# "tt cload=1e-10 iload=0.0001" as {corner tt cload 1e-10 iload 0.0001}
proc datasheet::parse_where {where} {
    set words [regexp -all -inline {\S+} $where]
    if {[llength $words] == 0} {
        error "datasheet: empty run condition"
    }
    set result [dict create corner [lindex $words 0]]
    foreach word [lrange $words 1 end] {
        if {![regexp {^([a-z_][a-z0-9_]*)=([^=]+)$} $word -> key value]} {
            error "datasheet: \"$word\" in \"$where\" is not key=value"
        }
        dict set result $key $value
    }
    return $result
}

# a SPICE value with its scale suffix, or {name} from params
proc datasheet::spice_value {text params} {
    variable number_pattern
    variable suffixes
    if {[regexp {^\{([A-Za-z_][A-Za-z0-9_]*)\}$} $text -> name]} {
        if {![dict exists $params $name]} {
            error "datasheet: parameter $name is not defined"
        }
        return [spice_value [dict get $params $name] {}]
    }
    set lower [string tolower $text]
    foreach {suffix exponent} $suffixes {
        set mantissa [string range $lower 0 end-[string length $suffix]]
        if {[string match *$suffix $lower] && [regexp $number_pattern $mantissa]} {
            if {[string first e $mantissa] < 0} {
                return [expr {double("${mantissa}e$exponent")}]
            }
            return [expr {double($mantissa)*10.0**$exponent}]
        }
    }
    number $text "SPICE value"
}

# time and value points of the PWL source named source, last .param wins
proc datasheet::pwl_source {text source} {
    set params {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            foreach {-> name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $assignments] {
                dict set params $name $value
            }
        }
    }
    set found [regexp -all -inline -line -nocase "^\\s*$source\\s+\\S+\\s+\\S+\\s+pwl\\s*\\((\[^)\]*)\\)" $text]
    if {[llength $found] != 2} {
        error "datasheet: no single PWL source $source in the deck"
    }
    set words [regexp -all -inline {\S+} [lindex $found 1]]
    if {[llength $words] < 4 || [llength $words] % 2} {
        error "datasheet: PWL of $source is not a list of time and value pairs"
    }
    set points {}
    foreach {time value} $words {
        lappend points [list [spice_value $time $params] [spice_value $value $params]]
    }
    return $points
}

# measurements

proc datasheet::statistics {values} {
    set values [numbers $values "sample value"]
    set count [llength $values]
    if {$count < 2} {
        error "datasheet: statistics need at least two values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum/$count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    set sorted [lsort -real $values]
    dict create count $count mean $mean sigma [expr {sqrt($squares/($count - 1))}] \
            least [lindex $sorted 0] greatest [lindex $sorted end]
}

# samples whose lowest output is under low or whose highest is over high
proc datasheet::outside {lowest highest low high} {
    if {[llength $lowest] != [llength $highest]} {
        error "datasheet: [llength $lowest] lowest outputs but [llength $highest] highest"
    }
    set count 0
    foreach least [numbers $lowest "sample value"] most [numbers $highest "sample value"] {
        if {$least < $low || $most > $high} {
            incr count
        }
    }
    return $count
}

# lowest edge and bin count that hold the values and the span low..high
proc datasheet::bins {values width low high} {
    if {$width <= 0.0} {
        error "datasheet: bin width must be positive"
    }
    set sorted [lsort -real [numbers [concat $values $low $high] "bin value"]]
    set first [expr {$width*floor([lindex $sorted 0]/$width)}]
    if {$first > [lindex $sorted 0]} {
        set first [expr {$first - $width}]
    }
    set count [expr {int(floor(([lindex $sorted end] - $first)/$width)) + 1}]
    list $first $count
}

# counts in [first + k width, first + (k + 1) width)
proc datasheet::histogram {values first width count} {
    if {$width <= 0.0 || $count < 1} {
        error "datasheet: histogram needs a positive width and at least one bin"
    }
    set counts [lrepeat $count 0]
    foreach value [numbers $values "histogram value"] {
        set bin [expr {int(floor(($value - $first)/$width))}]
        if {$bin < 0 || $bin >= $count} {
            error "datasheet: $value lies outside the histogram"
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

# output at the lightest load less that at the heaviest, from {load output} pairs
proc datasheet::load_regulation {pairs} {
    set loads {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "datasheet: \"$pair\" is not a load and an output"
        }
        lassign [numbers $pair "load regulation"] load output
        if {[dict exists $loads $load]} {
            error "datasheet: load $load appears twice"
        }
        dict set loads $load $output
    }
    if {[dict size $loads] < 2} {
        error "datasheet: load regulation needs two loads or more"
    }
    set sorted [lsort -real [dict keys $loads]]
    expr {[dict get $loads [lindex $sorted 0]] - [dict get $loads [lindex $sorted end]]}
}

# run folders

# The files that the datasheet targets write are left out of the check, so
# that one target's output does not mark the other's runs as changed.
proc datasheet::commit {} {
    set hash [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain -- . {:(exclude)doc/*.png} {:(exclude)doc/datasheet.rst} \
            {:(exclude)README.md}] ne ""} {
        append hash +changes
    }
    return $hash
}

# The core must come from the drawn layout. signoff falls back to the schematic
# when build/gds holds no layout, and says so only in its last line.
proc datasheet::check_extracted {out} {
    set netlists [file join $out netlists]
    foreach leaf {wacrail_core} {
        if {![file isfile [file join $netlists $leaf.spice]] ||
                [file exists [file join $netlists $leaf.schematic.spice]]} {
            error "datasheet: $out did not simulate the extracted $leaf"
        }
    }
}

# size and pins of the macro from its LEF, and the drawn area of each block from its
# sign-off run's report
proc datasheet::lef_macro {path} {
    set width ""
    set pins {}
    set pin ""
    foreach line [split [read_text $path] \n] {
        set words [string map {";" ""} [string trim $line]]
        switch -- [lindex $words 0] {
            SIZE {
                set width [number [lindex $words 1] "$path: SIZE"]
                set height [number [lindex $words 3] "$path: SIZE"]
            }
            PIN {set pin [lindex $words 1]}
            DIRECTION {if {$pin ne ""} {dict set pins $pin direction [string tolower [lindex $words 1]]}}
            LAYER {if {$pin ne ""} {dict set pins $pin layer [lindex $words 1]}}
            RECT {
                if {$pin ne "" && ![dict exists $pins $pin rect]} {
                    dict set pins $pin rect [numbers [lrange $words 1 4] "$path: RECT of $pin"]
                }
            }
            END {if {[lindex $words 1] eq $pin} {set pin ""}}
        }
    }
    if {$width eq "" || [dict size $pins] == 0} {
        error "datasheet: $path holds no SIZE or no PIN"
    }
    list $width $height $pins
}

proc datasheet::area {out cell} {
    package require json
    set report [::json::json2dict [read_text [file join $out report.json]]]
    set key $cell.area_um2
    if {![dict exists $report figures $key]} {
        error "datasheet: [file join $out report.json] holds no $key"
    }
    dict get $report figures $key
}

proc datasheet::layout_tables {lef runs} {
    lassign [lef_macro $lef] width height pins
    set blocks [list {Block Area}]
    foreach {cell out} $runs {
        lappend blocks [list $cell "[format %.0f [area $out $cell]] um2"]
    }
    set table [list {Pin Direction Layer "Lower left" "Upper right"}]
    dict for {pin fields} $pins {
        lassign [dict get $fields rect] x1 y1 x2 y2
        lappend table [list [string toupper $pin] [dict get $fields direction] [dict get $fields layer] \
                "[format %.3f $x1], [format %.3f $y1]" "[format %.3f $x2], [format %.3f $y2]"]
    }
    list [format "%.3f x %.3f um" $width $height] $blocks $table
}

# Runs of one row of values.csv, in the order of the corners, then by load.
# keep maps a condition to the values that are plotted, all others are left out.
proc datasheet::runs {out bench row {keep {}}} {
    variable corners
    check_extracted $out
    set csv [file join $out spec values.csv]
    set runs {}
    foreach pair [csv_rows [read_text $csv] $row $csv] {
        lassign $pair where value
        set run [parse_where $where]
        if {![kept $run $keep]} {
            continue
        }
        set rank [lsearch -exact $corners [dict get $run corner]]
        if {$rank < 0} {
            error "datasheet: $csv names an unknown corner in \"$where\""
        }
        set folder [string map {" " _ = _} $where]
        dict set run where $where
        dict set run value $value
        dict set run rank $rank
        dict set run dir [file join $out spec $bench $folder]
        if {![file isdirectory [dict get $run dir]]} {
            error "datasheet: no run folder for \"$where\" in $out"
        }
        lappend runs $run
    }
    lsort -command {apply {{a b} {
        set order [expr {[dict get $a rank] - [dict get $b rank]}]
        if {$order == 0 && [dict exists $a iload]} {
            set order [expr {[dict get $a iload] < [dict get $b iload] ? -1 :
                    [dict get $a iload] > [dict get $b iload]}]
        }
        return $order
    }}} $runs
}

proc datasheet::kept {run keep} {
    dict for {key allowed} $keep {
        if {![dict exists $run $key]} {
            return 0
        }
        set value [dict get $run $key]
        set found 0
        foreach choice $allowed {
            if {$value eq $choice || ([string is double -strict $value]
                    && [string is double -strict $choice] && $value == $choice)} {
                set found 1
            }
        }
        if {!$found} {
            return 0
        }
    }
    return 1
}

proc datasheet::same_corners {runs} {
    variable corners
    set seen {}
    foreach run $runs {
        if {[dict get $run corner] ni $seen} {
            lappend seen [dict get $run corner]
        }
    }
    if {$seen ne $corners} {
        error "datasheet: runs at [join $seen {, }], expected [join $corners {, }]"
    }
}

# the runs' source and conditions, in the form of signoff sim's command line
proc datasheet::command {source bench runs} {
    set corners {}
    set conditions {}
    foreach run $runs {
        if {[dict get $run corner] ni $corners} {
            lappend corners [dict get $run corner]
        }
        dict for {key value} $run {
            if {$key in {corner where value rank dir}} {
                continue
            }
            if {![dict exists $conditions $key] || $value ni [dict get $conditions $key]} {
                dict lappend conditions $key $value
            }
        }
    }
    set text "$source $bench --corner [join $corners ,]"
    foreach key [lsort [dict keys $conditions]] {
        append text " --at $key=[join [dict get $conditions $key] ,]"
    }
    return $text
}

# output for gnuplot

proc datasheet::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

proc datasheet::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc datasheet::write_rows {path rows} {
    set text ""
    foreach row $rows {
        append text [join $row " "] \n
    }
    write_file $path $text
}

# long command lines break before an option
proc datasheet::wrap {text width} {
    set lines {}
    while {[string length $text] > $width} {
        set cut [string last " --" [string range $text 0 $width]]
        if {$cut <= 0} {
            break
        }
        lappend lines [string range $text 0 $cut-1]
        set text "  [string range $text $cut+1 end]"
    }
    lappend lines $text
    join $lines \n
}

proc datasheet::write_vars {path target command arrays} {
    set command [wrap $command 110]
    set text "# generated by make $target\n"
    append text "footer = [quote "generated by make $target, commit [commit], core extracted\n$command"]\n"
    dict for {name values} $arrays {
        set items {}
        foreach value $values {
            lappend items [expr {[string is double -strict $value] ? $value : [quote $value]}]
        }
        append text "array $name\[[llength $items]\] = \[[join $items ", "]\]\n"
    }
    write_file $path $text
}

proc datasheet::milliamps {amps} {
    format "%g mA" [expr {$amps*1e3}]
}

# plots

proc datasheet::loop_plot {out source plots} {
    set runs [runs $out loop phase_margin {corner tt cload 1e-10 iload {1e-4 1e-2}}]
    set titles {}
    set ugf {}
    set pm {}
    set phase_at {}
    set index 0
    foreach run $runs {
        set table [loopgain::read_wrdata [file join [dict get $run dir] outer.txt] 2]
        set freq [dict get $table freq]
        set loop [loopgain::middlebrook {*}[dict get $table vectors]]
        set margin [loopgain::phase_margin $freq $loop]
        set phase [loopgain::unwrapped_phase $loop]
        set rows {}
        foreach f $freq value $loop angle $phase {
            lappend rows [list $f [expr {20.0*log10([loopgain::cabs $value])}] $angle]
        }
        write_rows [file join $plots loop_$index.dat] $rows

        # The phase marker is drawn at pm - 180 deg, so a crossing on the leading
        # side is refused rather than drawn in the wrong place.
        set crossing [dict get $margin ugf_hz]
        set nearest [lsearch -real -sorted -bisect $freq $crossing]
        if {[lindex $phase $nearest] >= 0.0} {
            error "datasheet: loop phase leads at the crossing for \"[dict get $run where]\""
        }
        lappend titles [format "%s, %g pF" [milliamps [dict get $run iload]] [expr {[dict get $run cload]*1e12}]]
        lappend ugf $crossing
        lappend pm [dict get $margin pm_deg]
        lappend phase_at [expr {[dict get $margin pm_deg] - 180.0}]
        incr index
    }
    write_vars [file join $plots loop.vars] datasheet [command $source loop $runs] \
            [dict create title $titles ugf $ugf pm $pm phase_at $phase_at]
}

proc datasheet::loadstep_plot {folder source plots} {
    set runs [runs $folder loadstep undershoot]
    same_corners $runs
    set overshoot {}
    foreach pair [csv_rows [read_text [file join $folder spec values.csv]] overshoot $folder] {
        dict set overshoot [lindex $pair 0] [lindex $pair 1]
    }
    set titles {}
    set index 0
    foreach run $runs {
        set rows [read_columns [file join [dict get $run dir] loadstep.txt] 2]
        write_rows [file join $plots loadstep_$index.dat] $rows
        lappend titles [format "%s  -%.1f / +%.1f mV" [dict get $run corner] \
                [dict get $run value] [dict get $overshoot [dict get $run where]]]
        incr index
    }
    write_vars [file join $plots loadstep.vars] datasheet [command $source loadstep $runs] \
            [dict create title $titles]
}

proc datasheet::startup_plot {out source plots} {
    variable startup_band_pct
    set runs [runs $out startup startup_settle {vdd 1.8 iload 1e-2 cload 1e-10}]
    same_corners $runs

    # The input is drawn from the source's own PWL, because the bench saves the
    # output alone. VIN sits 0.5 ohm below it, 5 mV at 10 mA.
    set ramp [pwl_source [read_text [file join [dict get [lindex $runs 0] dir] run.sp]] vsup]
    set start [lindex $ramp 0 0]
    foreach point $ramp {
        if {[lindex $point 1] != [lindex $ramp 0 1]} {
            break
        }
        set start [lindex $point 0]
    }

    set titles {}
    set settle {}
    set index 0
    foreach run $runs {
        set rows [read_columns [file join [dict get $run dir] startup.txt] 2]
        write_rows [file join $plots startup_$index.dat] $rows
        set time [lsearch -all -inline -index 0 -subindices $rows *]
        set vout [lsearch -all -inline -index 1 -subindices $rows *]
        set settled [expr {[modelfit::settle_time $time $vout 1.2 [expr {$startup_band_pct/100.0}]] - $start}]
        lappend settle $settled
        lappend titles [format "%s  %.1f us" [dict get $run corner] [expr {$settled*1e6}]]
        incr index
    }

    if {[lindex $ramp end 0] < [lindex $time end]} {
        lappend ramp [list [lindex $time end] [lindex $ramp end 1]]
    }
    write_rows [file join $plots startup_input.dat] $ramp
    write_vars [file join $plots startup.vars] datasheet [command $source startup $runs] \
            [dict create title $titles settle $settle band_pct [list $startup_band_pct] \
            ramp_start [list $start]]
}

proc datasheet::psr_plot {out source plots} {
    set runs [runs $out psr psr]
    same_corners $runs
    set titles {}
    set index 0
    foreach run $runs {
        set rows {}
        foreach row [read_columns [file join [dict get $run dir] psr.txt] 2] {
            lappend rows [list [lindex $row 0] [expr {-[lindex $row 1]}]]
        }
        write_rows [file join $plots psr_$index.dat] $rows
        lappend titles [format "%s  %.1f dB" [dict get $run corner] [dict get $run value]]
        incr index
    }
    write_vars [file join $plots psr.vars] datasheet [command $source psr $runs] [dict create title $titles]
}

proc datasheet::loadreg_plot {out source plots} {
    variable corners
    set runs [runs $out regulate function]
    same_corners $runs
    set titles {}
    set index 0
    foreach corner $corners {
        set rows {}
        foreach run $runs {
            if {[dict get $run corner] eq $corner} {
                lappend rows [list [dict get $run iload] [dict get $run value]]
            }
        }
        write_rows [file join $plots loadreg_$index.dat] $rows
        lappend titles [format "%s  %.2f mV" $corner [expr {1e3*[load_regulation $rows]}]]
        incr index
    }
    write_vars [file join $plots loadreg.vars] datasheet [command $source regulate $runs] \
            [dict create title $titles]
}

# Load step of the model against the transistors, from the model bench's own
# records of both, around the 1 to 5 mA edge.
proc datasheet::model_plot {out source plots} {
    set runs [runs $out model model_agreement]
    same_corners $runs
    set titles {}
    set index 0
    foreach run $runs {
        foreach {file name} {tran.txt circuit model.txt model} {
            set table [modelfit::read_table [file join [dict get $run dir] $file] {time step}]
            set rows {}
            foreach t [dict get $table time] v [dict get $table step] {
                if {$t >= 58e-6 && $t <= 68e-6} {
                    lappend rows [list $t $v]
                }
            }
            write_rows [file join $plots model_${name}_$index.dat] $rows
        }
        lappend titles [format "%s  %.1f %%" [dict get $run corner] [dict get $run value]]
        incr index
    }
    write_vars [file join $plots model.vars] datasheet [command $source model $runs] [dict create title $titles]
}

# mismatch

# CORNER:VDD, with the folder of its runs under out/CORNER
proc datasheet::condition_samples {out condition samples} {
    if {![regexp {^([a-z_]+):([0-9.]+)$} $condition -> corner vdd]} {
        error "datasheet: \"$condition\" is not CORNER:VDD"
    }
    set folder [file join $out $corner]
    check_extracted $folder
    set result [dict create corner $corner vdd $vdd failed 0 vout_min {} vout_max {}]
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log [file join $folder spec accuracy ${corner}_vdd_${vdd}_sample_$sample run.log]
        if {[catch {modelfit::log_figures [read_text $log] {vout_min vout_max} $log} figures]} {
            dict incr result failed
            continue
        }
        dict lappend result vout_min [dict get $figures vout_min]
        dict lappend result vout_max [dict get $figures vout_max]
    }
    return $result
}

proc datasheet::mismatch_summary {out samples plots conditions} {
    variable vout_low
    variable vout_high
    set width 1e-3
    set lines {}
    set failed 0
    set all {}
    set found {}
    foreach condition $conditions {
        set result [condition_samples $out $condition $samples]
        dict set found $condition $result
        set all [concat $all [dict get $result vout_min] [dict get $result vout_max]]
    }
    lassign [bins $all $width [expr {$vout_low - 5e-3}] [expr {$vout_high + 5e-3}]] first count

    lappend lines "generated by make mismatch, commit [commit], core extracted"
    lappend lines "accuracy testbench, $samples mismatch samples a condition, sample sigma (n - 1)"
    foreach condition $conditions {
        set result [dict get $found $condition]
        incr failed [dict get $result failed]
        set values [dict create vout_min [dict get $result vout_min] vout_max [dict get $result vout_max]]
        lappend lines ""
        lappend lines [format "%s, vdd %s V: %d samples, %d failed runs, %d outside %.2f to %.2f V" \
                [dict get $result corner] [dict get $result vdd] $samples [dict get $result failed] \
                [outside [dict get $values vout_min] [dict get $values vout_max] $vout_low $vout_high] \
                $vout_low $vout_high]
        set measured [llength [dict get $values vout_min]]
        if {$measured < 2} {
            lappend lines "  fewer than two samples gave values"
            continue
        }
        if {$measured < $samples} {
            lappend lines "  statistics of the $measured samples that gave values"
        }
        lappend lines [format "  %-9s %9s %11s %10s %13s %16s %16s" figure "mean (V)" "sigma (mV)" \
                "least (V)" "greatest (V)" "mean-3sigma (V)" "mean+3sigma (V)"]
        foreach figure {vout_min vout_max} {
            set stats [statistics [dict get $values $figure]]
            set mean [dict get $stats mean]
            set sigma [dict get $stats sigma]
            set low -
            set high -
            if {$figure eq "vout_min"} {
                set low [format %.5f [expr {$mean - 3.0*$sigma}]]
            } else {
                set high [format %.5f [expr {$mean + 3.0*$sigma}]]
            }
            lappend lines [format "  %-9s %9.5f %11.3f %10.5f %13.5f %16s %16s" $figure $mean \
                    [expr {1e3*$sigma}] [dict get $stats least] [dict get $stats greatest] $low $high]
            set name [string map {: _} $condition]_$figure
            set rows {}
            foreach number [histogram [dict get $values $figure] $first $width $count] {
                lappend rows [list [expr {$first + ([llength $rows] + 0.5)*$width}] $number]
            }
            write_rows [file join $plots $name.dat] $rows
        }
    }
    write_file [file join $out summary.txt] "[join $lines \n]\n"

    set described {}
    foreach condition $conditions {
        lassign [split $condition :] corner vdd
        lappend described "$corner vdd=$vdd"
    }
    write_vars [file join $plots mismatch.vars] mismatch \
            "signoff sim signoff/wacrail.toml accuracy --samples $samples at [join $described {, }]" \
            [dict create limits [list $vout_low $vout_high]]
    return $failed
}

# characteristics

# rows of a signoff table.md, each a dict of its columns
proc datasheet::table_rows {text what} {
    set lines [split [string trim $text] \n]
    set columns {Row Limit Worst Unit Where Least Greatest Status}
    if {[string map {" " ""} [lindex $lines 0]] ne "|[join $columns |]|"} {
        error "datasheet: $what has no spec table header"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        set fields [lrange [split $line |] 1 end-1]
        if {![string match |*| [string trim $line]] || [llength $fields] != [llength $columns]} {
            error "datasheet: $what has an unparsed line \"$line\""
        }
        set row [dict create]
        foreach column $columns field $fields {
            dict set row $column [string trim $field]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "datasheet: $what holds no rows"
    }
    return $rows
}

# Values of a row on its limit's side. A statistic row holds two values a
# condition, mean - 3 sigma and mean + 3 sigma, and a row with a lower limit
# alone keeps the lower one, a row with an upper limit alone the upper one.
proc datasheet::sided {pairs side} {
    set kept [dict create]
    foreach pair $pairs {
        lassign $pair where value
        if {![dict exists $kept $where]} {
            dict set kept $where $value
        } elseif {$side eq "low"} {
            dict set kept $where [expr {min([dict get $kept $where], $value)}]
        } elseif {$side eq "high"} {
            dict set kept $where [expr {max([dict get $kept $where], $value)}]
        } else {
            error "datasheet: two values at \"$where\" for a row limited on both sides"
        }
    }
    set result {}
    dict for {where value} $kept {
        lappend result [list $where $value]
    }
    return $result
}

# least and greatest of the values, and the typical one: the value at tt, or
# the span of the values there when the row is taken at several conditions
proc datasheet::spread {pairs} {
    set all {}
    set typical {}
    foreach pair $pairs {
        lassign $pair where value
        lappend all $value
        if {[lindex [split $where " ,"] 0] eq "tt"} {
            lappend typical $value
        }
    }
    set all [lsort -real $all]
    set result [list [format %.5g [lindex $all 0]] [format %.5g [lindex $all end]]]
    if {[llength $typical] == 0} {
        return [linsert $result 1 ""]
    }
    set typical [lsort -real $typical]
    set low [format %.5g [lindex $typical 0]]
    set high [format %.5g [lindex $typical end]]
    linsert $result 1 [expr {$low eq $high ? $low : "$low to $high"}]
}

# what a row's figures come from: the model bench compares the model with the
# extracted core, and the model's own output comes from the model alone
proc datasheet::origin {name} {
    switch -- $name {
        model_vout {return "model"}
        model_agreement - model_startup {return "model, extracted core"}
        default {return "extracted core"}
    }
}

proc datasheet::characteristics {out} {
    set folder [file join $out spec]
    set table [read_text [file join $folder table.md]]
    set csv [read_text [file join $folder values.csv]]
    set names {}
    foreach line [lrange [split [string trim $csv] \n] 1 end] {
        set name [lindex [split $line ,] 0]
        if {$name ni $names} {
            lappend names $name
        }
    }
    set rows [table_rows $table "$folder/table.md"]
    if {[llength $rows] != [llength $names]} {
        error "datasheet: $folder holds [llength $rows] table rows but [llength $names] rows of values"
    }
    set lines {}
    foreach row $rows name $names {
        set side ""
        if {![string match "*at most*" [dict get $row Limit]]} {
            set side low
        } elseif {![string match "*at least*" [dict get $row Limit]]} {
            set side high
        }
        lassign [spread [sided [csv_rows $csv $name "$folder/values.csv"] $side]] least typical greatest
        set status [dict get $row Status]
        if {[string match "not measured*" $status]} {
            error "datasheet: row $name was not measured"
        }
        set limit [string map {"at least " "≥ " "at most " "≤ " ", " " and "} [dict get $row Limit]]
        if {[string match *stretch* $status]} {
            append limit " (goal)"
        }
        lappend lines [list [dict get $row Row] $limit $least $typical \
                [dict get $row Worst] $greatest [dict get $row Unit] [origin $name] \
                [expr {[string match met* $status] ? "met" : "missed"}]]
    }
    return $lines
}

# model parameters and agreement, one column a corner, from the model
# bench's own logs
proc datasheet::model_tables {out} {
    variable corners
    set runs [runs $out model model_agreement]
    same_corners $runs
    set parameters {
        vin_start V "bias-start input" tau_ss s "soft-start time constant"
        vos V "pair offset at its input" gm1 S "pair transconductance" itail A "tail current" r1 Ohm "v1 resistance"
        c1 F "v1 capacitance" v1q V "v1 at rest" gmfb S "mirror diode transconductance"
        cx F "x capacitance" imirror A "mirror current at rest" cm1 F "Cm1" rm1 Ohm "Rm1"
        cm2 F "Cm2" gm2 S "M5 transconductance" r2 Ohm "v2 resistance" c2 F "v2 capacitance"
        i2 A "M6 current" i5max A "M5 current, v1 high" vsg2 V "v2 below vin at rest"
        gm7 S "M7 transconductance" i7q A "M7 current at rest" is A "pass IS" vt V "pass VT"
        n - "pass N" lambda 1/V "pass LAMBDA" theta 1/V "pass THETA" sigma - "pass SIGMA"
        m - "pass M" cout F "output capacitance besides CLOAD and Cm2" beta - "divider ratio"
        gdiv S "divider conductance"
    }
    set comparisons {
        pass_err_pct % "pass fit, largest current error" pass_gm_err_pct % "pass fit, largest gm error"
        circuit_undershoot_mv mV "undershoot, transistors" undershoot_mv mV "undershoot, model"
        undershoot_err_pct % "undershoot error" circuit_overshoot_mv mV "overshoot, transistors"
        overshoot_mv mV "overshoot, model" overshoot_err_pct % "overshoot error"
        circuit_startup_us us "start-up settling, transistors" startup_us us "start-up settling, model"
        startup_err_pct % "start-up error" vout_dc V "model output at 1 mA"
    }
    set names {}
    foreach {name unit about} [concat $parameters $comparisons] {
        lappend names $name
    }
    set figures {}
    foreach run $runs {
        set log [file join [dict get $run dir] command.log]
        lappend figures [modelfit::log_figures [read_text $log] $names $log]
    }
    set table [list [concat Parameter Meaning Unit $corners]]
    foreach {name unit about} $parameters {
        set row [list [string toupper $name] $about $unit]
        foreach figure $figures {
            lappend row [format %.4g [dict get $figure $name]]
        }
        lappend table $row
    }
    set agreement [list [concat Figure Unit $corners]]
    foreach {name unit about} $comparisons {
        set row [list [string totitle $about 0 0] $unit]
        foreach figure $figures {
            lappend row [format %.4g [dict get $figure $name]]
        }
        lappend agreement $row
    }
    list $table $agreement
}

proc datasheet::rst_list_table {rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row $rows {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return $text
}

# Replaces the text between the ".. begin NAME" and ".. end NAME" lines, or
# the same words in HTML comments in a Markdown file.
proc datasheet::replace_section {text name content {target datasheet} {markdown 0}} {
    set begin ".. begin $name, generated by make $target\n"
    set end ".. end $name\n"
    if {$markdown} {
        set begin "<!-- begin $name, generated by make $target -->\n"
        set end "<!-- end $name -->\n"
    }
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "datasheet: no section $name to fill"
    }
    string replace $text $first [expr {$last + [string length $end] - 1}] "$begin\n$content\n$end"
}

proc datasheet::main {arguments} {
    set usage "usage: datasheet.tcl plots REGULATOR LOADS PLOTDIR | mismatch OUT SAMPLES PLOTDIR CORNER:VDD ...\
 | characteristics DATASHEET REGULATOR CORE PASS DIVIDER MACRO LEF | summary DATASHEET SUMMARY"
    set run "signoff run signoff/wacrail.toml, bench"
    switch -- [lindex $arguments 0] {
        plots {
            if {[llength $arguments] != 4} {
                error $usage
            }
            lassign $arguments -> regulator loads plots
            file mkdir $plots
            foreach plot {loop loadstep startup psr model} {
                ${plot}_plot $regulator $run $plots
            }
            loadreg_plot $loads "signoff sim signoff/wacrail.toml" $plots
            return 0
        }
        mismatch {
            if {[llength $arguments] < 5 || ![string is integer -strict [lindex $arguments 2]]} {
                error $usage
            }
            lassign $arguments -> out samples plots
            file mkdir $plots
            set failed [mismatch_summary $out $samples $plots [lrange $arguments 4 end]]
            if {$failed} {
                puts stderr "datasheet: $failed mismatch runs gave no value"
                return 1
            }
            return 0
        }
        characteristics {
            if {[llength $arguments] != 8} {
                error $usage
            }
            lassign $arguments -> document regulator core pass divider macro lef
            set commit [commit]
            set blocks [list core $core wacrail_core "Drawn core alone" pass $pass wacrail_pass \
                "Drawn pass device alone" divider $divider wacrail_div "Drawn divider alone" \
                macro $macro wacrail_macro "Whole macro as drawn"]
            set content "Regulator, `signoff run signoff/wacrail.toml` on commit $commit:\n\n"
            append content [string trim [read_text [file join $regulator spec table.md]]] \n
            foreach {- out config title} $blocks {
                append content "\n$title, `signoff run signoff/$config.toml` on commit $commit:\n\n"
                append content [string trim [read_text [file join $out spec table.md]]] \n
            }
            write_file README.md [replace_section [read_text README.md] results $content datasheet 1]

            set header {Characteristic Limit Least Typical Worst Greatest Unit Source Status}
            set content "Regulator, ``signoff run signoff/wacrail.toml`` on commit $commit:\n\n"
            append content [rst_list_table [linsert [characteristics $regulator] 0 $header]] \n
            foreach {- out config title} $blocks {
                append content "$title, ``signoff run signoff/$config.toml`` on commit $commit:\n\n"
                append content [rst_list_table [linsert [characteristics $out] 0 $header]] \n
            }
            set text [replace_section [read_text $document] characteristics $content]

            lassign [layout_tables $lef [list wacrail_core $core wacrail_pass $pass wacrail_div $divider \
                wacrail $macro]] size areas pins
            set content "``$lef`` from ``make layout`` on commit $commit: $size.\n\n"
            append content "Drawn areas, the sign-off runs of the same commit:\n\n" [rst_list_table $areas] \n
            append content "Pins:\n\n" [rst_list_table $pins]
            set text [replace_section $text layout $content]

            lassign [model_tables $regulator] parameters comparisons
            set content "Bench model of ``signoff run signoff/wacrail.toml`` on commit $commit, 100 pF:\n\n"
            append content [rst_list_table $comparisons]
            set text [replace_section $text model-agreement $content]
            set content "Bench model of ``signoff run signoff/wacrail.toml`` on commit $commit, 100 pF:\n\n"
            append content [rst_list_table $parameters]
            set text [replace_section $text model-parameters $content]
            write_file $document $text
            return 0
        }
        summary {
            if {[llength $arguments] != 3} {
                error $usage
            }
            lassign $arguments -> document summary
            set content "::\n\n"
            foreach line [split [string trimright [read_text $summary]] \n] {
                append content [string trimright "   $line"] \n
            }
            write_file $document [replace_section [read_text $document] mismatch $content mismatch]
            return 0
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
