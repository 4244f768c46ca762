# characteristics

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
            error "two values at \"$where\" for a row limited on both sides"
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

# The model bench compares the model with the transistors, and the model's own
# output comes from the model alone.
proc datasheet::origin {name netlist} {
    switch -- $name {
        model_vout {return "model"}
        model_agreement - model_startup {return "model and $netlist"}
        default {return $netlist}
    }
}

# One dict a row of a run, in the order of its table.md: name, about, bench,
# owner (specification for a row of a locked limits file, project for one of
# the configuration itself), limit, least, typical, worst, greatest, unit,
# where (the worst's condition), source and status.
proc datasheet::characteristics {out configuration netlist} {
    set folder [file join $out spec]
    set table [readers::spec_table [file join $folder table.md]]
    set values [readers::values_csv [file join $folder values.csv]]
    set names {}
    foreach line $values {
        if {[dict get $line row] ni $names} {
            lappend names [dict get $line row]
        }
    }
    if {[llength $table] != [llength $names]} {
        error "$folder holds [llength $table] table rows but [llength $names] rows of values"
    }
    set rows [dict create]
    foreach row $configuration {
        dict set rows [dict get $row name] $row
    }
    if {[dict size $rows] != [llength $names]} {
        error "the configuration holds [dict size $rows] rows but $folder [llength $names]"
    }

    set result {}
    foreach line $table name $names {
        if {![dict exists $rows $name]} {
            error "$folder holds a row $name that the configuration does not"
        }
        set row [dict get $rows $name]
        if {[dict get $row about] ne [dict get $line Row]} {
            error "$folder lists \"[dict get $line Row]\" where the configuration has $name"
        }
        set status [string map {" on the schematic" ""} [dict get $line Status]]
        if {![regexp {^(met|missed|unmet)} $status]} {
            error "row $name was $status"
        }
        if {[dict get $row out_of_reach] && ![string match met* $status]} {
            set status "missed, out of reach"
        }
        set limit [dict get $line Limit]
        set side ""
        if {![string match "*at most*" $limit]} {
            set side low
        } elseif {![string match "*at least*" $limit]} {
            set side high
        }
        lassign [spread [sided [row_values $values $name "$folder/values.csv"] $side]] least typical greatest
        lappend result [dict create name $name about [dict get $line Row] \
                bench [lindex [split [dict get $row figure] .] 0] \
                owner [expr {[string match *.limits.toml [dict get $row file]] ? "specification" : "project"}] \
                limit [string map {"at least " "≥ " "at most " "≤ " ", " " and "} $limit] \
                least $least typical $typical worst [dict get $line Worst] greatest $greatest \
                unit [dict get $line Unit] where [dict get $line Where] \
                source [origin $name $netlist] status $status]
    }
    return $result
}

# the rows whose bench is, or is not, among benches
proc datasheet::rows_of {rows benches {among 1}} {
    lmap row $rows {
        if {([dict get $row bench] in $benches) != $among} {
            continue
        }
        set row
    }
}

# A table of the chosen fields, the name and the bench as literals
proc datasheet::row_table {rows fields} {
    variable headings
    set table [list [lmap field $fields {dict get $headings $field}]]
    foreach row $rows {
        lappend table [lmap field $fields {
            if {$field in {name bench}} {
                string cat `` [dict get $row $field] ``
            } else {
                dict get $row $field
            }
        }]
    }
    return $table
}

# output

proc datasheet::rst_list_table {rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row $rows {
        set first 1
        foreach cell $row {
            append text [string trimright "[expr {$first ? "   * - " : "     - "}]$cell"] \n
            set first 0
        }
    }
    return $text
}

# The same table in Markdown, literals in single backquotes.
proc datasheet::markdown_table {rows} {
    set text ""
    set first 1
    foreach row $rows {
        set cells [lmap cell $row {string map {`` ` | \\|} $cell}]
        append text "| [join $cells { | }] |\n"
        if {$first} {
            append text "|[string repeat ---| [llength $row]]\n"
            set first 0
        }
    }
    return $text
}

proc datasheet::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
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
        error "no section $name to fill"
    }
    string replace $text $first [expr {$last + [string length $end] - 1}] "$begin\n$content\n$end"
}
