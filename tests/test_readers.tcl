package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts readers.tcl]

proc case {name} {
    file join $::cases $name
}

# numbers

test number-1 {decimal and exponent forms, blanks around them} -body {
    lmap text {1 -2.5 .5 3. 1e-3 " 4.0E+02 "} {readers::number $text test}
} -result {1.0 -2.5 0.5 3.0 0.001 400.0}

foreach {name text} {nan nan infinite inf hex 0x10 text abc empty {} suffix 1.2u} {
    test number-error-$name "refuses $name" -body {
        readers::number $text "test value"
    } -returnCodes error -result "test value holds \"$text\", not a finite number"
}

test numbers-1 {a list, with the first bad value named} -body {
    list [readers::numbers {1 2} test] [catch {readers::numbers {1 -nan 2} test} message] $message
} -result {{1.0 2.0} 1 {test holds "-nan", not a finite number}}

# files

test text-error-missing {a missing file is an error} -body {
    readers::text [case no_such_file.txt]
} -returnCodes error -match glob -result {cannot read *no_such_file.txt}

test text-error-empty {an empty file is an error} -body {
    readers::text [case empty.txt]
} -returnCodes error -match glob -result {*empty.txt is empty}

test table-1 {header, then rows with their own line numbers} -body {
    lassign [readers::table [case table_rc.txt]] header rows
    list $header [llength $rows] [lindex $rows 0 0] [lindex $rows 4]
} -result {{time v(in) v(out)} 9 2 {6 {2.00000000e-06 1.00000000e+00 6.25166350e-01}}}

test table-2 {without a header the first row sets the width} -body {
    lassign [readers::table [case columns.txt] 0] header rows
    list $header $rows
} -result {{} {{1 {1.0e-06 1.2}} {3 {2.0e-06 -3.5e+00}}}}

foreach {name file pattern} {
    header-only header_only.txt {*header_only.txt has a header but no data}
    non-numeric non_numeric.txt {*line 3 has a non-numeric field "abc"}
    nan nan_field.txt {*non-numeric field "-nan"}
    short table_short_row.txt {*line 7 has 2 columns, expected 3}
    wrong wrong_columns.txt {*line 3 has 4 columns, expected 5}
} {
    test table-error-$name "refuses $file" -body {
        readers::table [case $file]
    } -returnCodes error -match glob -result $pattern
}

test columns-1 {two-column rows as numbers, blank lines skipped} -body {
    readers::columns [case columns.txt] 2
} -result {{1e-6 1.2} {2e-6 -3.5}}

foreach {name file width pattern} {
    short columns_short.txt 2 {*line 2 has 1 columns, expected 2}
    single columns_single.txt 2 {*holds fewer than two rows}
    width columns.txt 3 {*line 1 has 2 columns, expected 3}
    header table_rc.txt 3 {*line 1 has a non-numeric field "time"}
} {
    test columns-error-$name "refuses $file as $width columns" -body {
        readers::columns [case $file] $width
    } -returnCodes error -match glob -result $pattern
}

# printed figures

test figures-1 {printed figures by name, measure lines left alone} -body {
    set text "v_light = 1.1975e+00 from= 5.6e-05 to= 6.0e-05\nvout_min = 1.1971580000e+00\nvout_max = 1.197513e+00\n"
    readers::figures $text {vout_max vout_min} run.log
} -result {vout_max 1.197513 vout_min 1.197158}

foreach {name text pattern} {
    missing "vout_min = 1.19\n" {run.log prints no vout_max}
    twice "vout_min = 1.19\nvout_max = 1.2\nvout_max = 1.21\n" {run.log prints vout_max more than once}
    nan "vout_min = 1.19\nvout_max = nan\n" {run.log vout_max holds "nan", not a finite number}
} {
    test figures-error-$name "refuses a log where a figure is $name" -body {
        readers::figures $text {vout_min vout_max} run.log
    } -returnCodes error -result $pattern
}

# sign-off results

test values-1 {rows of values.csv, a quoted condition too} -body {
    set values [readers::values_csv [case values_quoted.csv]]
    list [llength $values] [dict get [lindex $values 1] where] [dict get [lindex $values 1] value] \
            [dict get [lindex $values 2] row] [dict get [lindex $values 2] value]
} -result {3 {tt vdd=1.5, 3sigma of 3 samples} 1.18416 function 1.1964}

foreach {name file pattern} {
    header values_headless.csv {*has no values.csv header}
    short values_short.csv {*line 2 is unparsed: "function,tt"}
    value values_text.csv {*line 2 holds "high", not a finite number}
    quote values_open_quote.csv {*line 2 is unparsed*}
    empty empty.txt {*is empty}
} {
    test values-error-$name "refuses values.csv with $name" -body {
        readers::values_csv [case $file]
    } -returnCodes error -match glob -result $pattern
}

test spec-table-1 {rows by column, cells trimmed} -body {
    set rows [readers::spec_table [case spec_run/spec/table.md]]
    list [llength $rows] [dict get [lindex $rows 1] Row] [dict get [lindex $rows 1] Status]
} -result {3 {Quiescent current (stretch)} {missed on the schematic (stretch)}}

test spec-table-error-header {a table without its header is an error} -body {
    set path [makeFile "| a | b |\n|---|---|\n| 1 | 2 |" bare_table.md]
    readers::spec_table $path
} -returnCodes error -match glob -result {*has no spec table header} -cleanup {
    removeFile bare_table.md
}

test spec-table-error-line {a garbled line is an error} -body {
    set text [readers::text [case spec_run/spec/table.md]]
    set path [makeFile "$text| half a row | at most 1 |" garbled_table.md]
    readers::spec_table $path
} -returnCodes error -match glob -result {*line 6 is unparsed*} -cleanup {
    removeFile garbled_table.md
}

test configuration-1 {rows of the configuration and of its include, each with its file} -body {
    lmap row [readers::configuration config/spec_run.toml $cases] {
        list [dict get $row name] [dict get $row figure] [file tail [dict get $row file]]
    }
} -result {{model_vout model.vout_dc spec_run.toml} {function regulate.vout spec_run.limits.toml} {iq_stretch iq.iq_ua spec_run.limits.toml}}

test configuration-2 {the words of each row, and whether it names its attempts} -body {
    lmap row [readers::configuration config/spec_run.toml $cases] {
        list [dict get $row about] [dict get $row out_of_reach]
    }
} -result {{{Model output} 1} {{Output voltage} 0} {{Quiescent current (stretch)} 0}}

test configuration-error-figure {a row without its figure is an error} -body {
    readers::configuration config/no_figure.toml $cases
} -returnCodes error -result {config/no_figure.toml: the [[spec]] at line 1 has no figure}

test configuration-error-include {a missing include is an error} -body {
    set path [makeFile "include = \"config/none.limits.toml\"" include_missing.toml [file join $cases config]]
    readers::configuration config/include_missing.toml $cases
} -returnCodes error -match glob -result {cannot read *none.limits.toml} -cleanup {
    removeFile include_missing.toml [file join $cases config]
}

cleanupTests
