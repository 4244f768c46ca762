package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set loopfit [file join $here .. bench loopfit.tcl]

proc run_clean {script args} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $args
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    list $status $output
}

test loopfit-error-env {loopfit fails without the sign-off netlist} -body {
    lassign [run_clean $loopfit SIGNOFF_HEADER /dev/null SIGNOFF_DIR /tmp] status output
    list $status [string match "*SIGNOFF_NETLIST is not set*" $output]
} -result {1 1}

test loopfit-error-netlist {loopfit fails when ngspice cannot read its netlist} -body {
    set work [file join [tcltest::temporaryDirectory] loopfit-missing]
    file mkdir $work
    lassign [run_clean $loopfit SIGNOFF_HEADER [file join $work none.spice] \
        SIGNOFF_NETLIST [file join $work none.spice] SIGNOFF_DIR $work \
        SIGNOFF_ILOAD 1e-4 SIGNOFF_CLOAD 1e-10] status output
    file delete -force $work
    set status
} -result 1

cleanupTests
