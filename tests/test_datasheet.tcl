package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts datasheet.tcl]

proc close_to {value reference {tolerance 1e-9}} {
    expr {abs($value - $reference) <= $tolerance*max(abs($reference), 1e-300)}
}

# statistics

test statistics-1 {mean, sample sigma, least and greatest of four values} -body {
    set stats [datasheet::statistics {2.0 4.0 1.0 3.0}]
    list [dict get $stats count] [dict get $stats mean] \
            [close_to [dict get $stats sigma] [expr {sqrt(5.0/3.0)}]] \
            [dict get $stats least] [dict get $stats greatest]
} -result {4 2.5 1 1.0 4.0}

test statistics-2 {reversed order gives the same least and greatest} -body {
    set stats [datasheet::statistics {3.0 1.0 4.0 2.0}]
    list [dict get $stats least] [dict get $stats greatest]
} -result {1.0 4.0}

foreach {name values pattern} {
    nan {1.0 nan 2.0} {*"nan" is not a number}
    text {1.0 abc} {*"abc" is not a number}
    single {1.0} {*at least two values}
    empty {} {*at least two values}
} {
    test statistics-error-$name "rejects $name input" -body {
        datasheet::statistics $values
    } -returnCodes error -match glob -result $pattern
}

test outside-1 {a sample counts once, and the limits themselves are inside} -body {
    datasheet::outside {1.18 1.16 1.19 1.17 1.15} {1.20 1.21 1.24 1.23 1.25} 1.17 1.23
} -result 3

test outside-error {unequal lists are an error} -body {
    datasheet::outside {1.18 1.19} {1.20} 1.17 1.23
} -returnCodes error -match glob -result {*2 lowest outputs but 1 highest}

# histogram

test bins-1 {bins span the limits when the values lie inside} -body {
    datasheet::bins {0.6 0.1 1.4} 0.5 0.0 1.5
} -result {0.0 4}

test bins-2 {bins grow to hold values past the limits, in both orders} -body {
    list [datasheet::bins {2.1 -0.2} 0.5 0.0 1.5] [datasheet::bins {-0.2 2.1} 0.5 0.0 1.5]
} -result {{-0.5 6} {-0.5 6}}

test bins-error {a zero width is an error} -body {
    datasheet::bins {1.0 2.0} 0.0 0.0 1.0
} -returnCodes error -result {datasheet: bin width must be positive}

test histogram-1 {counts, with a value on an edge in the upper bin} -body {
    datasheet::histogram {0.1 0.6 0.6 1.0 1.4} 0.0 0.5 4
} -result {1 2 2 0}

test histogram-error-outside {a value past the last bin is an error} -body {
    datasheet::histogram {0.1 2.0} 0.0 0.5 4
} -returnCodes error -result {datasheet: 2.0 lies outside the histogram}

test histogram-error-garbled {a value that is no number is an error} -body {
    datasheet::histogram {0.1 -nan} 0.0 0.5 4
} -returnCodes error -match glob -result {*"-nan" is not a number}

# load regulation

test regulation-1 {lightest less heaviest, whatever the order of the pairs} -body {
    set forward [datasheet::load_regulation {{1e-4 1.1973} {1e-3 1.1972} {1e-2 1.1968}}]
    set backward [datasheet::load_regulation {{1e-2 1.1968} {1e-3 1.1972} {1e-4 1.1973}}]
    list [close_to $forward 5e-4 1e-6] [close_to $backward 5e-4 1e-6]
} -result {1 1}

test regulation-2 {an output that rises with load gives a negative figure} -body {
    close_to [datasheet::load_regulation {{1e-2 1.2} {1e-4 1.199}}] -1e-3 1e-6
} -result 1

foreach {name pairs pattern} {
    repeated {{1e-3 1.2} {1e-3 1.19}} {*load 0.001 appears twice}
    single {{1e-3 1.2}} {*two loads or more}
    garbled {{1e-3 1.2} {1e-2 x}} {*"x" is not a number}
    short {{1e-3 1.2} {1e-2}} {*is not a load and an output}
} {
    test regulation-error-$name "rejects $name pairs" -body {
        datasheet::load_regulation $pairs
    } -returnCodes error -match glob -result $pattern
}

# reading

test columns-1 {two-column rows, blank lines skipped} -body {
    datasheet::parse_columns " 1.0e-06  1.2\n\n 2.0e-06 -3.5e+00\n" 2 test
} -result {{1e-6 1.2} {2e-6 -3.5}}

foreach {name text pattern} {
    short "1.0 1.2\n2.0\n" {*line 2 has 1 columns, expected 2}
    text "1.0 1.2\n2.0 abc\n" {*"abc" is not a number}
    nan "1.0 1.2\n2.0 nan\n" {*"nan" is not a number}
    one "1.0 1.2\n" {*fewer than two rows}
} {
    test columns-error-$name "rejects a $name table" -body {
        datasheet::parse_columns $text 2 test
    } -returnCodes error -match glob -result $pattern
}

test read-error-missing {a missing file is an error} -body {
    datasheet::read_columns [file join $cases no_such_file.txt] 2
} -returnCodes error -match glob -result {datasheet: cannot read *no_such_file.txt}

test read-error-empty {an empty file is an error} -body {
    datasheet::read_columns [file join $cases empty.txt] 2
} -returnCodes error -match glob -result {datasheet: *empty.txt is empty}

set csv "row,where,value,unit,netlist
function,tt cload=1e-10 iload=0.0001,1.197307,V,schematic
vout_low,\"tt vdd=1.5, 3sigma of 3 samples\",1.18416,V,schematic
function,ss_cold cload=1e-10 iload=0.01,1.1964,V,schematic
"

test csv-1 {rows of one specification row, quoted conditions too} -body {
    list [datasheet::csv_rows $csv function values.csv] [datasheet::csv_rows $csv vout_low values.csv]
} -result {{{{tt cload=1e-10 iload=0.0001} 1.197307} {{ss_cold cload=1e-10 iload=0.01} 1.1964}} {{{tt vdd=1.5, 3sigma of 3 samples} 1.18416}}}

foreach {name text pattern} {
    header "function,tt,1.2,V,schematic\n" {*has no values.csv header}
    garbled "row,where,value,unit,netlist\nfunction,tt\n" {*unparsed line "function,tt"}
    value "row,where,value,unit,netlist\nfunction,tt,high,V,schematic\n" {*"high" is not a number}
    absent "row,where,value,unit,netlist\npsr,tt,37.1,dB,schematic\n" {*holds no function row}
} {
    test csv-error-$name "rejects values.csv with $name" -body {
        datasheet::csv_rows $text function values.csv
    } -returnCodes error -match glob -result $pattern
}

test where-1 {corner and conditions of a run} -body {
    datasheet::parse_where "ss_cold cload=1e-10 iload=0.0001"
} -result {corner ss_cold cload 1e-10 iload 0.0001}

test where-error {a condition without a value is an error} -body {
    datasheet::parse_where "tt cload"
} -returnCodes error -match glob -result {*"cload" in "tt cload" is not key=value}

test spice-value-1 {scale suffixes, meg apart from m} -body {
    lmap text {20u 1meg 1m 100p 1.5 2K 1e-3} {datasheet::spice_value $text {}}
} -result {2e-5 1000000.0 0.001 1e-10 1.5 2000.0 0.001}

test spice-value-error {an unknown suffix is an error} -body {
    datasheet::spice_value 3x {}
} -returnCodes error -match glob -result {*"3x" is not a number}

set deck "wacrail start-up
.param vdd=1.8 iload=1m cload=100p
vsup sup 0 pwl(0 0 20u 0 30u {vdd})
rsup sup vin 0.5
.param vdd=1.5
"

test pwl-1 {PWL points with the last definition of a parameter} -body {
    set points [datasheet::pwl_source $deck vsup]
    list [llength $points] [close_to [lindex $points 1 0] 2e-5] [close_to [lindex $points 2 0] 3e-5] \
            [lindex $points 2 1]
} -result {3 1 1 1.5}

test pwl-error-parameter {an undefined parameter is an error} -body {
    datasheet::pwl_source "vsup sup 0 pwl(0 0 1u {vmax})\n" vsup
} -returnCodes error -match glob -result {*parameter vmax is not defined}

test pwl-error-missing {a deck without the source is an error} -body {
    datasheet::pwl_source $deck vin
} -returnCodes error -match glob -result {*no single PWL source vin*}

test extracted-error {a run folder without the extracted leaves is an error} -body {
    datasheet::check_extracted [file join $cases no_such_run]
} -returnCodes error -match glob -result {*did not simulate the extracted wacrail_core}

# the macro's abstract

test lef-1 {size, and the first rectangle, layer and direction of each pin} -body {
    datasheet::lef_macro [file join $cases macro.lef]
} -result {10.5 20.25 {a {direction input layer met4 rect {1.0 -2.0 2.0 -1.0}} y {direction output layer met3 rect {8.0 -2.0 9.0 -1.0}}}}

test lef-error-nomacro {a file without a macro is an error} -body {
    datasheet::lef_macro [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*holds no SIZE or no PIN}

# characteristics

test characteristics-1 {rows, limits, typical values at tt and sources} -body {
    set rows [datasheet::characteristics [file join $cases spec_run]]
    list [llength $rows] [lrange [lindex $rows 0] 1 4] [lindex $rows 1 1] [lindex $rows 1 3] \
            [lindex $rows 1 8] [lindex $rows 2 7]
} -result {3 {{≥ 1.17 and ≤ 1.23} 1.1966 {1.1969 to 1.1972} 1.1966} {≤ 15 (goal)} 27.788 missed model}

test characteristics-2 {the typical value comes from tt alone, whatever the order} -body {
    list [datasheet::spread {{{ss_cold x=1} 1.0} {{tt x=1} 2.0} {{tt x=2} 3.0}}] \
        [datasheet::spread {{{tt x=2} 3.0} {{tt x=1} 2.0} {{ss_cold x=1} 1.0}}] \
        [datasheet::spread {{{ff_hot x=1} 1.0}}]
} -result {{1 {2 to 3} 3} {1 {2 to 3} 3} {1 {} 1}}

test characteristics-3 {a statistic row keeps the value on its limit's side, in either order} -body {
    set pairs {{{tt vdd=1.5, 3sigma} 1.185} {{tt vdd=1.5, 3sigma} 1.207}
        {{ss_cold vdd=1.5, 3sigma} 1.209} {{ss_cold vdd=1.5, 3sigma} 1.183}}
    list [datasheet::spread [datasheet::sided $pairs low]] [datasheet::spread [datasheet::sided $pairs high]]
} -result {{1.183 1.185 1.185} {1.207 1.207 1.209}}

test characteristics-error-sides {two values a condition on a two-sided row are an error} -body {
    datasheet::sided {{{tt x=1} 1.0} {{tt x=1} 2.0}} ""
} -returnCodes error -match glob -result {*limited on both sides}

test characteristics-error-header {a table without its header is an error} -body {
    datasheet::table_rows "| a | b |\n|---|---|\n| 1 | 2 |\n" table
} -returnCodes error -match glob -result {*no spec table header}

test characteristics-error-line {a garbled table line is an error} -body {
    set text [datasheet::read_text [file join $cases spec_run spec table.md]]
    datasheet::table_rows "$text| half a row | at most 1 |\n" table
} -returnCodes error -match glob -result {*unparsed line*}

test characteristics-error-count {rows of values that do not match the table are an error} -body {
    set folder [file join [makeDirectory short_run] spec]
    file mkdir $folder
    file copy -force [file join $cases spec_run spec table.md] $folder
    set values [split [datasheet::read_text [file join $cases spec_run spec values.csv]] \n]
    makeFile [join [lrange $values 0 4] \n] values.csv $folder
    datasheet::characteristics [file dirname $folder]
} -returnCodes error -match glob -result {*3 table rows but 2 rows of values} -cleanup {
    removeDirectory short_run
}

test section-1 {a marked section is filled, and filled again} -body {
    set text "head\n.. begin table, generated by make datasheet\nold\n.. end table\ntail\n"
    set once [datasheet::replace_section $text table "new\n"]
    list $once [expr {[datasheet::replace_section $once table "new\n"] eq $once}]
} -result [list "head\n.. begin table, generated by make datasheet\n\nnew\n\n.. end table\ntail\n" 1]

test section-error {a document without the section is an error} -body {
    datasheet::replace_section "head\n.. end table\n.. begin table, generated by make datasheet\n" table x
} -returnCodes error -match glob -result {*no section table to fill}

cleanupTests
