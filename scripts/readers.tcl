package require Tcl 8.6
package require csv

namespace eval readers {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable spec_columns {Row Limit Worst Unit Where Least Greatest Status}
    variable csv_columns {row where value unit netlist}
}

# numbers

# Decimal numbers only. Tcl's own parser would also take nan, inf, hex and
# octal, none of which a simulator prints for a good value.
proc readers::is_number {text} {
    variable number_pattern
    regexp $number_pattern [string trim $text]
}

proc readers::number {text what} {
    if {![is_number $text]} {
        error "$what holds \"$text\", not a finite number"
    }
    expr {double([string trim $text])}
}

proc readers::numbers {values what} {
    lmap value $values {number $value $what}
}

# files

proc readers::text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    return $text
}

# Numeric columns separated by blanks, as ngspice's wrdata writes them, each
# row as wide as the first. With header set, the first line that is not blank
# is a list of names. Rows are {line fields} with the file's own line number.
proc readers::table {path {header 1}} {
    set lines [split [text $path] \n]
    set first [lsearch -not -regexp $lines {^\s*$}]
    set names {}
    if {$header} {
        set names [regexp -all -inline {\S+} [lindex $lines $first]]
        incr first
    }
    set width {}
    set rows {}
    for {set index $first} {$index < [llength $lines]} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[llength $fields] == 0} {
            continue
        }
        set line [expr {$index + 1}]
        if {$width eq ""} {
            set width [expr {$header ? [llength $names] : [llength $fields]}]
        }
        if {[llength $fields] != $width} {
            error "$path line $line has [llength $fields] columns, expected $width"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $line has a non-numeric field \"$field\""
            }
        }
        lappend rows [list $line $fields]
    }
    if {[llength $rows] == 0} {
        error "$path has a header but no data"
    }
    list $names $rows
}

# rows of exactly width numbers in a file without a header, at least two
proc readers::columns {path width} {
    lassign [table $path 0] -> rows
    set result {}
    foreach row $rows {
        lassign $row line fields
        if {[llength $fields] != $width} {
            error "$path line $line has [llength $fields] columns, expected $width"
        }
        lappend result [lmap field $fields {expr {double($field)}}]
    }
    if {[llength $result] < 2} {
        error "$path holds fewer than two rows"
    }
    return $result
}

# printed figures

# "name = number" lines of an ngspice log or a command's output, each name once
proc readers::figures {text names what} {
    set result {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $text]
        if {[llength $found] == 0} {
            error "$what prints no $name"
        }
        if {[llength $found] > 2} {
            error "$what prints $name more than once"
        }
        dict set result $name [number [lindex $found 1] "$what $name"]
    }
    return $result
}

# sign-off results

# values.csv of a signoff run, one dict a line with the value as a number
proc readers::values_csv {path} {
    variable csv_columns
    set lines [split [string trim [text $path]] \n]
    if {[csv::split [string trim [lindex $lines 0]]] ne $csv_columns} {
        error "$path has no values.csv header"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {![csv::iscomplete $line] || [catch {csv::split $line} fields]
                || [llength $fields] != [llength $csv_columns]} {
            error "$path line $number is unparsed: \"$line\""
        }
        set row [dict create]
        foreach column $csv_columns field $fields {
            dict set row $column $field
        }
        dict set row value [number [dict get $row value] "$path line $number"]
        lappend result $row
    }
    if {[llength $result] == 0} {
        error "$path holds no values"
    }
    return $result
}

# table.md of a signoff run, one dict a row keyed by its columns
proc readers::spec_table {path} {
    variable spec_columns
    set lines [split [string trim [text $path]] \n]
    if {[string map {" " ""} [lindex $lines 0]] ne "|[join $spec_columns |]|"} {
        error "$path has no spec table header"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [lrange [split $line |] 1 end-1]
        if {![string match |*| [string trim $line]] || [llength $fields] != [llength $spec_columns]} {
            error "$path line $number is unparsed: \"$line\""
        }
        set row [dict create]
        foreach column $spec_columns field $fields {
            dict set row $column [string trim $field]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

# The [[spec]] rows of a signoff configuration and of the files it includes,
# each as a dict of name, about, figure, file and out_of_reach (1 where the row
# names its attempts). Only these keys are read, and a row without its name or
# figure is refused.
proc readers::configuration {path {root .}} {
    set rows {}
    set row {}
    set includes {}
    set number 0
    foreach line [split [text [file join $root $path]] \n] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            lappend rows {*}[configuration_row $row $path]
            set row [expr {$line eq {[[spec]]} ? [dict create line $number] : {}}]
            continue
        }
        if {$row ne "" && [regexp {^out_of_reach\s*=} $line]} {
            dict set row out_of_reach 1
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> key value]} {
            continue
        }
        if {$key eq "include" && $row eq ""} {
            lappend includes $value
        } elseif {$row ne "" && $key in {name about figure}} {
            dict set row $key $value
        }
    }
    lappend rows {*}[configuration_row $row $path]
    foreach include $includes {
        lappend rows {*}[configuration $include $root]
    }
    return $rows
}

proc readers::configuration_row {row path} {
    if {$row eq ""} {
        return {}
    }
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            error "$path: the \[\[spec\]\] at line [dict get $row line] has no $key"
        }
    }
    set about [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
    list [dict create name [dict get $row name] about $about figure [dict get $row figure] file $path \
            out_of_reach [dict exists $row out_of_reach]]
}
