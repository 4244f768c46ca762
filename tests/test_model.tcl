package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] wacrail_model_[pid]]
file mkdir $work
source [file join $root scripts modelfit.tcl]

# compiles the model, its testbench and the given sources; returns the exit status and the output
proc bench {name args} {
    set options {}
    set sources {}
    foreach item $args {
        if {[string match -P* $item]} {
            lappend options $item
        } else {
            lappend sources [file join $::cases $item]
        }
    }
    set program [file join $::work $name.vvp]
    exec iverilog -g2012 {*}$options -o $program \
        [file join $::root model wacrail.sv] [file join $::root model wacrail_tb.sv] {*}$sources
    set status [catch {exec vvp -n $program 2>@1} output]
    list $status $output
}

proc figure {output name} {
    if {![regexp "$name (\[-0-9.e+\]+)" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

test model-1 {the testbench passes on the model as built} -body {
    lassign [bench built] status output
    list $status [regexp {wacrail_tb: pass} $output]
} -result {0 1}

test model-2 {a divider one unit short in its lower leg fails the output checks} -body {
    lassign [bench divider model_divider_slip.sv] status output
    list $status [regexp {output of 1\.(39|40)[0-9]* V at 1 mA} $output] [regexp {wacrail_tb: [0-9]+ failures} $output]
} -result {1 1 1}

test model-3 {a non-finite output stops the testbench} -body {
    lassign [bench nan model_absolute_zero.sv] status output
    list $status [regexp {vout is not a finite number} $output]
} -result {1 1}

test model-4 {a tenth of the tolerance and shorter steps leave the load step within 2 %} -body {
    lassign [bench coarse] status coarse
    lassign [bench fine model_fine_step.sv] status fine
    set errors {}
    foreach name {undershoot overshoot} {
        lappend errors [expr {[modelfit::error_pct [figure $fine $name] [figure $coarse $name]] < 2.0}]
    }
    return $errors
} -result {1 1}

test model-5 {the smallest load capacitance passes too} -body {
    lassign [bench small -Pwacrail_tb.CLOAD=10e-12] status output
    list $status [regexp {wacrail_tb: pass} $output]
} -result {0 1}

test model-6 {the model's pass device follows the fit's equation} -body {
    lassign [bench probe model_pass_probe.sv] status output
    set params {is 2.0e-3 vt 0.45 n 1.5 lambda 0.3 theta 0.8 sigma 0.12 m 1.2}
    set errors {}
    foreach {name vsg vsd} {id_weak 0.30 0.60 id_strong 0.90 0.30 id_triode 0.90 0.05} {
        set expected [modelfit::pass_current $params $vsg $vsd 125.0]
        lappend errors [expr {[modelfit::error_pct [figure $output "$name ="] $expected] < 1e-6}]
    }
    return $errors
} -result {1 1 1}

test model-7 {no capacitance at v1 still passes, because the step is implicit} -body {
    lassign [bench zero model_zero_c1.sv] status output
    list $status [regexp {wacrail_tb: pass} $output]
} -result {0 1}

test model-8 {the step grows while nothing moves: under 4000 steps for the 170 us testbench} -body {
    lassign [bench count] status output
    if {![regexp {([0-9]+) steps} $output -> steps]} {
        error "no step count in: $output"
    }
    list $status [expr {$steps > 0 && $steps < 4000}]
} -result {0 1}

test model-9 {en starts the output after the enable delay, not before} -body {
    lassign [bench prompt model_enable_probe.sv] status prompt
    lassign [bench slow model_enable_probe.sv model_enable_delay.sv] status slow
    list [expr {[figure $prompt "enable_early ="] > 1.0}] [expr {[figure $slow "enable_early ="] < 0.05}] \
        [expr {[figure $slow "enable_late ="] > 1.0}]
} -result {1 1 1}

test model-10 {the detector holds ok between its trips and drops it under the lower one} -body {
    lassign [bench supply model_supply_probe.sv] status output
    list [figure $output "ok_between ="] [figure $output "ok_under ="] [figure $output "ok_back ="]
} -result {1 0 0}

file delete -force $work
cleanupTests
