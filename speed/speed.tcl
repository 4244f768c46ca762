#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set out [file join build speed]
file delete -force $out
file mkdir $out

proc fail {message} {
    puts stderr "speed: $message"
    exit 1
}

source [file join $root scripts readers.tcl]

proc figures {text names what} {
    if {[catch {readers::figures $text $names $what} result]} {
        fail $result
    }
    return $result
}

set names {step_low step_high dip_low dip_high vout_end}

# model, compiled once and run three times; the fastest run counts, because the load of
# other jobs on the machine shows in a run this short
if {[catch {exec iverilog -g2012 -o [file join $out speed.vvp] model/wacrail.sv model/speed.sv} message]} {
    fail "the model did not compile: $message"
}
set model_s Inf
for {set run 0} {$run < 3} {incr run} {
    set start [clock microseconds]
    if {[catch {exec vvp -n [file join $out speed.vvp] > [file join $out model.log] 2>@1} message]} {
        fail "the model did not run: $message"
    }
    set model_s [expr {min($model_s, ([clock microseconds] - $start)*1e-6)}]
}
set channel [open [file join $out model.log]]
set text [read $channel]
close $channel
set model [figures $text [concat $names steps] "the model"]

# ngspice, timed by its own elapsed time, so that extraction and netlisting do not count
if {[catch {
    exec signoff sim speed/wacrail.toml speed --corner tt --out [file join $out ngspice] -j 1 \
        > [file join $out ngspice.log] 2>@1
} message]} {
    fail "signoff sim failed: $message (see [file join $out ngspice.log])"
}
set logs [glob -nocomplain [file join $out ngspice spec speed * run.log]]
if {[llength $logs] != 1} {
    fail "expected one ngspice log, found [llength $logs]"
}
set channel [open [lindex $logs 0]]
set text [read $channel]
close $channel
set circuit [figures $text $names "ngspice"]
if {![regexp -line {^Total elapsed time \(seconds\) = (\S+)} $text -> ngspice_s] ||
    ![string is double -strict $ngspice_s]} {
    fail "the ngspice log gives no elapsed time"
}

# report
puts [format "%-10s %12s %12s" figure "model (V)" "ngspice (V)"]
foreach name $names {
    puts [format "%-10s %12.4f %12.4f" $name [dict get $model $name] [dict get $circuit $name]]
}
puts [format "model: %.3f s for 1 ms (%d steps), the fastest of three runs in Icarus" $model_s [expr {round([dict get $model steps])}]]
puts [format "ngspice: %.2f s for 1 ms, the regulator on the extracted leaves at tt" $ngspice_s]
if {$model_s <= 0.0} {
    fail "the model's time is not measurable"
}
puts [format "ratio: %.1f" [expr {$ngspice_s/$model_s}]]
