package require json

# size and pins of the macro from its LEF, each pin with its direction and the
# layer and corners of its first rectangle
proc datasheet::lef_macro {path} {
    set width ""
    set pins {}
    set pin ""
    foreach line [split [readers::text $path] \n] {
        set words [string map {";" ""} [string trim $line]]
        switch -- [lindex $words 0] {
            SIZE {
                set width [readers::number [lindex $words 1] "$path: SIZE"]
                set height [readers::number [lindex $words 3] "$path: SIZE"]
            }
            PIN {set pin [lindex $words 1]}
            DIRECTION {if {$pin ne ""} {dict set pins $pin direction [string tolower [lindex $words 1]]}}
            LAYER {if {$pin ne ""} {dict set pins $pin layer [lindex $words 1]}}
            RECT {
                if {$pin ne "" && ![dict exists $pins $pin rect]} {
                    dict set pins $pin rect [readers::numbers [lrange $words 1 4] "$path: RECT of $pin"]
                }
            }
            END {if {[lindex $words 1] eq $pin} {set pin ""}}
        }
    }
    if {$width eq "" || [dict size $pins] == 0} {
        error "$path holds no SIZE or no PIN"
    }
    list $width $height $pins
}

# the drawn area of a cell from its sign-off run's report
proc datasheet::area {out cell} {
    set path [file join $out report.json]
    set report [::json::json2dict [readers::text $path]]
    if {![dict exists $report figures $cell.area_um2]} {
        error "$path holds no $cell.area_um2"
    }
    readers::number [dict get $report figures $cell.area_um2] "$path: $cell.area_um2"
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
