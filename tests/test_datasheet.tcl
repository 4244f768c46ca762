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
    nan {1.0 nan 2.0} {*"nan", not a finite number}
    text {1.0 abc} {*"abc", not a finite number}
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
} -returnCodes error -result {bin width must be positive}

test histogram-1 {counts, with a value on an edge in the upper bin} -body {
    datasheet::histogram {0.1 0.6 0.6 1.0 1.4} 0.0 0.5 4
} -result {1 2 2 0}

test histogram-error-outside {a value past the last bin is an error} -body {
    datasheet::histogram {0.1 2.0} 0.0 0.5 4
} -returnCodes error -result {2.0 lies outside the histogram}

test histogram-error-garbled {a value that is no number is an error} -body {
    datasheet::histogram {0.1 -nan} 0.0 0.5 4
} -returnCodes error -match glob -result {*"-nan", not a finite number}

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
    garbled {{1e-3 1.2} {1e-2 x}} {*"x", not a finite number}
    short {{1e-3 1.2} {1e-2}} {*is not a load and an output}
} {
    test regulation-error-$name "rejects $name pairs" -body {
        datasheet::load_regulation $pairs
    } -returnCodes error -match glob -result $pattern
}

# run folders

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
} -returnCodes error -match glob -result {*"3x", not a finite number}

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

test pwl-2 {an override wins over every .param, as alterparam does} -body {
    lindex [datasheet::pwl_source $deck vsup {vdd 1.95}] 2 1
} -result 1.95

# a run folder whose netlists folder holds the given files
proc run_folder {name files} {
    set folder [makeDirectory $name]
    file mkdir [file join $folder netlists]
    foreach file $files {
        makeFile "* netlist" $file [file join $folder netlists]
    }
    return $folder
}

test netlists-1 {every leaf extracted, in either order of the files} -body {
    set one [run_folder leaves_one {wacrail_core.spice wacrail_pass.spice wacrail_div.spice}]
    set two [run_folder leaves_two {wacrail_div.spice wacrail_pass.spice wacrail_core.spice}]
    list [datasheet::netlist_text $one] [datasheet::netlist_text $one 1] [datasheet::netlist_text $two] \
            [datasheet::require_extracted $one]
} -result {{every leaf extracted} extracted {every leaf extracted} {}} -cleanup {
    removeDirectory leaves_one
    removeDirectory leaves_two
}

test netlists-2 {a leaf left out or fallen back to its schematic is named} -body {
    set core [run_folder core_only {wacrail_core.spice}]
    set fallen [run_folder fallen {wacrail_core.spice wacrail_pass.schematic.spice wacrail_div.spice}]
    list [datasheet::netlist_text $core] [datasheet::netlist_text $core 1] [datasheet::netlist_text $fallen]
} -result {{core extracted, pass device and divider as schematic} {core extracted} {core and divider extracted, pass device as schematic}} -cleanup {
    removeDirectory core_only
    removeDirectory fallen
}

test netlists-3 {the whole macro} -body {
    set macro [run_folder macro {wacrail.spice}]
    list [datasheet::netlist_text $macro] [datasheet::netlist_text $macro 1]
} -result {{the whole macro extracted} {macro extracted}} -cleanup {
    removeDirectory macro
}

test netlists-error-schematic {the regulator's rows must have every leaf extracted} -body {
    set fallen [run_folder fallen {wacrail_core.spice wacrail_pass.schematic.spice wacrail_div.spice}]
    datasheet::require_extracted $fallen
} -returnCodes error -match glob -result {*did not simulate the extracted wacrail_pass} -cleanup {
    removeDirectory fallen
}

test netlists-error-none {a run folder without netlists is an error} -body {
    datasheet::netlist_text [file join $cases no_such_run]
} -returnCodes error -match glob -result {*no_such_run holds no netlists}

test netlists-error-unknown {netlists of no leaf of the regulator are an error} -body {
    datasheet::netlist_text [run_folder other {other.spice}]
} -returnCodes error -match glob -result {*simulated no extracted layout} -cleanup {
    removeDirectory other
}

# a regulator's run folder with the given values.csv and a run folder for each condition
proc regulator_run {name bench csv} {
    set folder [run_folder $name {wacrail_core.spice wacrail_pass.spice wacrail_div.spice}]
    file mkdir [file join $folder spec]
    makeFile $csv values.csv [file join $folder spec]
    foreach line [lrange [split [string trim $csv] \n] 1 end] {
        set where [lindex [csv::split $line] 1]
        file mkdir [file join $folder spec $bench [string map {" " _ = _} $where]]
    }
    return $folder
}

set peaks "row,where,value,unit,netlist
peak,ss_cold cload=1e-11 iload=0.01,1.53,V,schematic
peak,tt cload=1e-11 iload=0.01,1.41,V,schematic
peak,tt cload=1e-11 iload=0.0001,1.2,V,schematic
peak,ss_cold cload=1e-11 iload=0.01,1.2,V,schematic
peak,tt cload=1e-10 iload=0.01,1.3,V,schematic
"

test runs-1 {runs in corner order, then by load, a repeated condition with its values} -body {
    set folder [regulator_run peaks dropexit $peaks]
    lmap run [datasheet::runs $folder dropexit peak {cload 1e-11}] {
        list [dict get $run where] [dict get $run values] [dict exists $run value] \
                [file tail [dict get $run dir]]
    }
} -result {{{tt cload=1e-11 iload=0.0001} 1.2 1 tt_cload_1e-11_iload_0.0001} {{tt cload=1e-11 iload=0.01} 1.41 1 tt_cload_1e-11_iload_0.01} {{ss_cold cload=1e-11 iload=0.01} {1.53 1.2} 0 ss_cold_cload_1e-11_iload_0.01}} -cleanup {
    removeDirectory peaks
}

test runs-error-none {a condition that no run meets is an error} -body {
    set folder [regulator_run peaks dropexit $peaks]
    datasheet::runs $folder dropexit peak {cload 1e-12}
} -returnCodes error -match glob -result {*holds no peak run at cload 1e-12} -cleanup {
    removeDirectory peaks
}

test runs-error-folder {a run without its folder is an error} -body {
    set folder [regulator_run peaks dropexit $peaks]
    file delete -force [file join $folder spec dropexit tt_cload_1e-10_iload_0.01]
    datasheet::runs $folder dropexit peak
} -returnCodes error -match glob -result {no run folder for "tt cload=1e-10 iload=0.01" in *} -cleanup {
    removeDirectory peaks
}

test runs-error-corner {a corner outside the datasheet's five is an error} -body {
    set folder [regulator_run peaks dropexit "row,where,value,unit,netlist\npeak,sf_cold cload=1e-11,1.2,V,x\n"]
    datasheet::runs $folder dropexit peak
} -returnCodes error -match glob -result {*names an unknown corner in "sf_cold cload=1e-11"} -cleanup {
    removeDirectory peaks
}

test window-1 {the samples of a record between two times} -body {
    set path [makeFile "0 1.2\n1e-6 1.1\n2e-6 1.3\n3e-6 1.2" record.txt]
    datasheet::window_rows $path 0.5e-6 2e-6
} -result {{1e-6 1.1} {2e-6 1.3}} -cleanup {
    removeFile record.txt
}

test window-error {a window with one sample is an error} -body {
    set path [makeFile "0 1.2\n1e-6 1.1\n2e-6 1.3" record.txt]
    datasheet::window_rows $path 0.5e-6 1.5e-6
} -returnCodes error -match glob -result {*fewer than two samples from 0.5e-6 to 1.5e-6 s} -cleanup {
    removeFile record.txt
}

test root-error {a folder outside a project's build folder is an error} -body {
    datasheet::commit [file join $cases spec_run]
} -returnCodes error -match glob -result {*does not lie in a project's build folder}

# the macro's abstract

test lef-1 {size, and the first rectangle, layer and direction of each pin} -body {
    datasheet::lef_macro [file join $cases macro.lef]
} -result {10.5 20.25 {a {direction input layer met4 rect {1.0 -2.0 2.0 -1.0}} y {direction output layer met3 rect {8.0 -2.0 9.0 -1.0}}}}

test lef-error-nomacro {a file without a macro is an error} -body {
    datasheet::lef_macro [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*holds no SIZE or no PIN}

# characteristics

set configuration [readers::configuration config/spec_run.toml $cases]

test characteristics-1 {names, benches, limits and their owners, typical values at tt and sources} -body {
    set rows [datasheet::characteristics [file join $cases spec_run] $configuration extracted]
    lmap row $rows {
        dict with row {}
        list $name $bench $owner $limit $least $typical $worst $greatest $where $source $status
    }
} -result [list \
    {function regulate specification {≥ 1.17 and ≤ 1.23} 1.1966 {1.1969 to 1.1972} 1.1966 1.1972 {ss_cold iload=0.001} extracted met} \
    {iq_stretch iq specification {≤ 15} 27.788 27.788 27.788 27.788 {tt iload=0.0001} extracted {missed (stretch)}} \
    {model_vout model project {≥ 1.17 and ≤ 1.23} 1.2 1.2 1.2 1.2 {ss_cold cload=1e-10} model met}]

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

test characteristics-4 {model rows against the transistors name both} -body {
    lmap name {model_vout model_agreement model_startup function} {datasheet::origin $name "core extracted"}
} -result {model {model and core extracted} {model and core extracted} {core extracted}}

test characteristics-error-sides {two values a condition on a two-sided row are an error} -body {
    datasheet::sided {{{tt x=1} 1.0} {{tt x=1} 2.0}} ""
} -returnCodes error -match glob -result {*limited on both sides}

# a copy of the spec_run case with one of its files replaced
proc spec_copy {name file text} {
    set folder [file join [makeDirectory $name] spec]
    file mkdir $folder
    foreach part {table.md values.csv} {
        file copy -force [file join $::cases spec_run spec $part] $folder
    }
    makeFile $text $file $folder
    file dirname $folder
}

test characteristics-error-count {rows of values that do not match the table are an error} -body {
    set values [split [readers::text [file join $cases spec_run spec values.csv]] \n]
    set run [spec_copy short_run values.csv [join [lrange $values 0 4] \n]]
    datasheet::characteristics $run $configuration extracted
} -returnCodes error -match glob -result {*3 table rows but 2 rows of values} -cleanup {
    removeDirectory short_run
}

test characteristics-error-configuration {a row the configuration does not hold is an error} -body {
    datasheet::characteristics [file join $cases spec_run] [lrange $configuration 0 1] extracted
} -returnCodes error -match glob -result {the configuration holds 2 rows but *spec 3}

test characteristics-error-about {a table row whose words differ from the configuration's is an error} -body {
    set table [readers::text [file join $cases spec_run spec table.md]]
    set run [spec_copy renamed_run table.md [string map {"Model output" "Model voltage"} $table]]
    datasheet::characteristics $run $configuration extracted
} -returnCodes error -match glob -result {*lists "Model voltage" where the configuration has model_vout} -cleanup {
    removeDirectory renamed_run
}

test characteristics-error-unmeasured {a row that was not measured is an error} -body {
    set table [readers::text [file join $cases spec_run spec table.md]]
    set run [spec_copy unmeasured_run table.md [string map {"| met on the schematic |\n| Quiescent" "| not measured |\n| Quiescent"} $table]]
    datasheet::characteristics $run $configuration extracted
} -returnCodes error -result {row function was not measured} -cleanup {
    removeDirectory unmeasured_run
}

test characteristics-5 {a missed row that names its attempts is out of reach} -body {
    set table [readers::text [file join $cases spec_run spec table.md]]
    set run [spec_copy reach_run table.md [string map {"1.2 | met on the schematic" "1.2 | missed on the schematic"} $table]]
    dict get [lindex [datasheet::characteristics $run $configuration extracted] 2] status
} -result {missed, out of reach} -cleanup {
    removeDirectory reach_run
}

test rows-of-1 {rows among benches, and the others} -body {
    set rows [datasheet::characteristics [file join $cases spec_run] $configuration extracted]
    list [lmap row [datasheet::rows_of $rows {iq model}] {dict get $row name}] \
            [lmap row [datasheet::rows_of $rows {iq model} 0] {dict get $row name}]
} -result {{iq_stretch model_vout} function}

test row-table-1 {chosen fields under their headings, names and benches as literals} -body {
    set rows [datasheet::characteristics [file join $cases spec_run] $configuration extracted]
    datasheet::row_table [lrange $rows 0 0] {name bench owner worst unit}
} -result {{Row Bench {Limit set by} Worst Unit} {``function`` ``regulate`` specification 1.1966 V}}

test markdown-1 {a Markdown table with single backquotes and bars escaped} -body {
    datasheet::markdown_table {{Row Limit} {``vout`` {a | b}}}
} -result "| Row | Limit |\n|---|---|\n| `vout` | a \\| b |\n"

test rst-1 {a list table, with an empty cell left bare} -body {
    datasheet::rst_list_table {{Row Unit} {hand_terms {}}}
} -result ".. list-table::\n   :header-rows: 1\n\n   * - Row\n     - Unit\n   * - hand_terms\n     -\n"

test section-1 {a marked section is filled, and filled again} -body {
    set text "head\n.. begin table, generated by make datasheet\nold\n.. end table\ntail\n"
    set once [datasheet::replace_section $text table "new\n"]
    list $once [expr {[datasheet::replace_section $once table "new\n"] eq $once}]
} -result [list "head\n.. begin table, generated by make datasheet\n\nnew\n\n.. end table\ntail\n" 1]

test section-error {a document without the section is an error} -body {
    datasheet::replace_section "head\n.. end table\n.. begin table, generated by make datasheet\n" table x
} -returnCodes error -match glob -result {*no section table to fill}

cleanupTests
