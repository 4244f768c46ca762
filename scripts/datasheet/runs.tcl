# run folders

# build/signoff/NAME and build/datasheet/NAME lie three levels below the tree
# that made them
proc datasheet::root {out} {
    set build [file dirname [file dirname [file normalize $out]]]
    set root [file dirname $build]
    if {[file tail $build] ne "build" || ![file isdirectory [file join $root signoff]]} {
        error "$out does not lie in a project's build folder"
    }
    return $root
}

# The commit of the tree that made the runs. The files that the datasheet
# targets write are left out of the check, so that one target's output does not
# mark the other's runs as changed.
proc datasheet::commit {out} {
    set root [root $out]
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        error "cannot tell the commit of $out: $hash"
    }
    set changes [exec git -C $root status --porcelain -- . {:(exclude)doc/*.png} \
            {:(exclude)doc/datasheet.rst} {:(exclude)README.md} {:(exclude)doc/crossings.rst}]
    if {$changes ne ""} {
        append hash " with changes"
    }
    return $hash
}

# Which leaves a run simulated from their layout. signoff writes NAME.spice
# for an extracted cell and NAME.schematic.spice for one it fell back to, and a
# leaf that the configuration does not list comes from the deck's schematic.
proc datasheet::netlists {out} {
    variable leaves
    set folder [file join $out netlists]
    set files [glob -nocomplain -directory $folder -tails *.spice]
    if {[llength $files] == 0} {
        error "$out holds no netlists"
    }
    if {"wacrail.spice" in $files} {
        return [dict create extracted wacrail schematic {}]
    }
    set result [dict create extracted {} schematic {}]
    foreach leaf $leaves {
        dict lappend result [expr {"$leaf.spice" in $files ? "extracted" : "schematic"}] $leaf
    }
    if {[dict get $result extracted] eq ""} {
        error "$out simulated no extracted layout"
    }
    return $result
}

# "every leaf extracted", or the leaves extracted and those left schematic; short
# gives the table's form, "extracted" or the leaves that were
proc datasheet::netlist_text {out {short 0}} {
    variable leaf_names
    set found [netlists $out]
    if {[dict get $found extracted] eq "wacrail"} {
        return [expr {$short ? "macro extracted" : "the whole macro extracted"}]
    }
    if {[dict get $found schematic] eq ""} {
        return [expr {$short ? "extracted" : "every leaf extracted"}]
    }
    set parts {}
    foreach {kind verb} {extracted extracted schematic "as schematic"} {
        set names [lmap leaf [dict get $found $kind] {dict get $leaf_names $leaf}]
        lappend parts "[join_words $names] $verb"
    }
    if {$short} {
        return [lindex $parts 0]
    }
    join $parts ", "
}

proc datasheet::require_extracted {out} {
    set found [netlists $out]
    if {[dict get $found schematic] ne ""} {
        error "$out did not simulate the extracted [join [dict get $found schematic] {, }]"
    }
}

proc datasheet::join_words {words} {
    if {[llength $words] < 2} {
        return [lindex $words 0]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# "tt cload=1e-10 iload=0.0001" as {corner tt cload 1e-10 iload 0.0001}
proc datasheet::parse_where {where} {
    set words [regexp -all -inline {\S+} $where]
    if {[llength $words] == 0} {
        error "empty run condition"
    }
    set result [dict create corner [lindex $words 0]]
    foreach word [lrange $words 1 end] {
        if {![regexp {^([a-z_][a-z0-9_]*)=([^=]+)$} $word -> key value]} {
            error "\"$word\" in \"$where\" is not key=value"
        }
        dict set result $key $value
    }
    return $result
}

# {where value} pairs of one row of a values.csv
proc datasheet::row_values {values row what} {
    set result {}
    foreach line $values {
        if {[dict get $line row] eq $row} {
            lappend result [list [dict get $line where] [dict get $line value]]
        }
    }
    if {[llength $result] == 0} {
        error "$what holds no $row row"
    }
    return $result
}

# Runs of one row of values.csv, in the order of the corners, then by load.
# keep maps a condition to the values that are kept, all others are left out.
# A deck that loops prints its figure once a pass, so a run holds the list of
# its values, and the value itself only where there is one.
proc datasheet::runs {out bench row {keep {}}} {
    variable corners
    require_extracted $out
    set csv [file join $out spec values.csv]
    set found [dict create]
    foreach pair [row_values [readers::values_csv $csv] $row $csv] {
        lassign $pair where value
        dict lappend found $where $value
    }
    set runs {}
    dict for {where values} $found {
        set run [parse_where $where]
        if {![kept $run $keep]} {
            continue
        }
        set rank [lsearch -exact $corners [dict get $run corner]]
        if {$rank < 0} {
            error "$csv names an unknown corner in \"$where\""
        }
        dict set run where $where
        dict set run values $values
        if {[llength $values] == 1} {
            dict set run value [lindex $values 0]
        }
        dict set run rank $rank
        dict set run dir [file join $out spec $bench [string map {" " _ = _} $where]]
        if {![file isdirectory [dict get $run dir]]} {
            error "no run folder for \"$where\" in $out"
        }
        lappend runs $run
    }
    if {[llength $runs] == 0} {
        error "$csv holds no $row run at [join $keep { }]"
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
        error "runs at [join $seen {, }], expected [join $corners {, }]"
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
            if {$key in {corner where value values rank dir}} {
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
