#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts handterms.tcl]
source [file join $root scripts regbench.tcl]
source [file join $root scripts modelfit.tcl]
namespace import regbench::copy regbench::short regbench::drive

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

if {[catch {
    set header [regbench::need SIGNOFF_HEADER]
    set netlist [regbench::need SIGNOFF_NETLIST]
    set work [regbench::need SIGNOFF_DIR]
    set vdd [regbench::need SIGNOFF_VDD]
    set temp [regbench::need SIGNOFF_TEMP]
    set cload [regbench::need SIGNOFF_CLOAD]
} message]} {
    fail $message
}

# the step starts from 1 mA, where the stages are measured
set iload 1e-3
set rload 1200.0
set vref 0.6
set vstart 1.8

proc write_deck {name text} {
    set path [file join $::work $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc preamble {title} {
    return "$title\n.include $::header\n.include $::netlist\n.param vdd=$::vdd iload=$::iload cload=$::cload\n[regbench::solver]"
}

# stage figures: operating point, small signal and slew currents

if {[catch {regbench::seed $header $netlist $work $iload $cload} message]} {
    fail $message
}
set deck [preamble "wacrail model, stage figures"]
append deck "vrefsrc refsrc 0 $vref\n"

# closed loop: operating point, M7 current through its own source
append deck [copy a closed 1 outport m7a] "vclosea fbda fba 0\nvm7a vouta m7a 0\n"

# stage gains, gm1, gm2, gm3 and the admittances of x, n1, cm and v2
append deck [regbench::stage_copies]

# v1 with v2 shorted, and vout with v2 and x shorted
append deck [copy j] [drive j xcorej.v1] [short j v2j]
append deck [copy k] [drive k voutk] [short k1 v2k] [short k2 xcorek.x]

# slew: the pair steered to either side with v1 and vout held, and stage 2 with v1 low or high
set v2hold [expr {$vdd - 0.6}]
append deck [copy p closed 1 outport m7p] "vfbp fbp 0 0\nvfp xcorep.v1 0 0.5\nvm7p voutp m7p 0\nvop voutp 0 1.2\n"
append deck [copy q closed 1 outport m7q] "vfbq fbq 0 $vdd\nvfq xcoreq.v1 0 0.5\nvm7q voutq m7q 0\nvoq voutq 0 1.2\n"
append deck [copy r] "vf1r xcorer.v1 0 0\nvf2r v2r 0 $v2hold\n"
append deck [copy s] "vf1s xcores.v1 0 [expr {$vdd - 0.2}]\nvf2s v2s 0 $v2hold\n"

append deck {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let v1_op = v(xcorea.v1)
let vsg2_op = v(vina) - v(v2a)
let i7_op = i(vm7a)
let vout_op = v(vouta)
let itail_up = i(vfp)
let itail_down = -i(vfq)
let i7_up = i(vm7p)
let i7_down = i(vm7q)
let i6_max = i(vf2r)
let i5_max = i(vf2r) - i(vf2s)
print v1_op vsg2_op i7_op vout_op itail_up itail_down i7_up i7_down i6_max i5_max
ac dec 20 1 1g
@STAGES@
let y1 = -i(vdrj)/v(xcorej.v1)
let yout = -i(vdrk)/v(voutk)
wrdata stages.txt a1 a2 a3 beta gm1 gm2 gm3 yx gm7 yn1 ycm yv2 y1 yout
quit 0
.endc
.end
}
set stagedeck [write_deck stages [string map [list @STAGES@ [string trim [regbench::stage_vectors]]] $deck]]

# divider and pass device, each alone

set deck [preamble "wacrail model, divider and pass device"]
append deck "vdiv top 0 1.2\nxdiv top fb 0 wacrail_div\n"
append deck "vin pin 0 $vdd\nvgate gate 0 0\n"
set drops {0.02 0.05 0.1 0.2 0.3 0.45 0.6 0.75}
set index 0
foreach drop $drops {
    incr index
    append deck "xpass$index pin gate drain$index wacrail_pass\n"
    append deck "vdrain$index drain$index 0 [expr {$vdd - $drop}]\n"
}
append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nop\n"
append deck "let div_g = -i(vdiv)/1.2\nlet div_beta = v(fb)/1.2\nprint div_g div_beta\n"
append deck "dc vgate 0 $vdd 0.005\n"
set names {}
for {set k 1} {$k <= [llength $drops]} {incr k} {
    append deck "let id$k = i(vdrain$k)\n"
    lappend names id$k
}
append deck "wrdata pass.txt $names\nquit 0\n.endc\n.end\n"
set passdeck [write_deck pass $deck]

# transients: soft-start on the core alone, and the regulator's load step and start-up

set deck [preamble "wacrail model, transients"]
append deck "
vrefsrc refsrc 0 pwl(0 0 1u $vref)

* core alone, fb held at vss so that the soft-start starts from zero
vsupc supc 0 pwl(0 0 20u 0 30u $vstart)
rsupc supc vinc 0.5
rrefc refsrc vrefc 1k
vfbc fbc 0 0
renc vinc enc 100k
xcorec vinc vrefc enc fbc outc v2c outc 0 wacrail_core
rloadc outc 0 100k
cv2c v2c 0 1p

* load step, 1 mA by resistor and 4 mA with 1 us edges
vsups sups 0 pwl(0 0 20u $vdd)
rsups sups vins 0.5
rrefs refsrc vrefs 1k
rens vins ens 100k
xcores vins vrefs ens fbs vouts v2s vouts 0 wacrail_core
xpasss vins v2s vouts wacrail_pass
xdivs vouts fbs 0 wacrail_div
rloads vouts 0 $rload
isteps vouts 0 pwl(0 0 60u 0 61u 4m 81u 4m 82u 0)
cloads vouts 0 {cload}

* start-up from the input ramp
vsupu supu 0 pwl(0 0 20u 0 30u $vstart)
rsupu supu vinu 0.5
rrefu refsrc vrefu 1k
renu vinu enu 100k
xcoreu vinu vrefu enu fbu voutu v2u voutu 0 wacrail_core
xpassu vinu v2u voutu wacrail_pass
xdivu voutu fbu 0 wacrail_div
rloadu voutu 0 $rload
cloadu voutu 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinc) v(xcorec.ok) v(xcorec.rs) v(vouts) v(voutu)
tran 10n 100u
let vin = v(vinc)
let ok = v(xcorec.ok)
let rs = v(xcorec.rs)
let step = v(vouts)
let start = v(voutu)
wrdata tran.txt vin ok rs step start
quit 0
.endc
.end
"
set trandeck [write_deck tran $deck]

# simulate
cd $work
file delete -force stages.txt pass.txt tran.txt
foreach name {stage pass tran} {
    if {[catch {regbench::simulate [set ${name}deck]} log($name)]} {
        fail $log($name)
    }
}

# block figures

set pi [expr {acos(-1.0)}]
if {[catch {
    set op [modelfit::log_figures $log(stage) \
        {v1_op vsg2_op i7_op vout_op itail_up itail_down i7_up i7_down i6_max i5_max} stages.log]
    set divider [modelfit::log_figures $log(pass) {div_g div_beta} pass.log]

    set stages [loopgain::read_wrdata stages.txt 14]
    set freq [dict get $stages freq]
    set vectors [dict create]
    foreach name [dict get $stages names] vector [dict get $stages vectors] {
        dict set vectors $name $vector
    }
    set figures [handterms::figures $freq $vectors]
    dict with figures {}

    # v1 and v2 nodes, with the Cm1 branch to the shorted node taken off
    set low [handterms::nearest $freq 1.0]
    set high [handterms::nearest $freq 1e6]
    set w [expr {2*$pi*[lindex $freq $high]}]
    set ym1 [loopgain::cdiv {1.0 0.0} [list $rm1 [expr {-1.0/($w*$cm1)}]]]
    set r1 [expr {1.0/[lindex [dict get $vectors y1] $low 0]}]
    set c1 [expr {([lindex [dict get $vectors y1] $high 1] - [lindex $ym1 1])/$w}]
    set r2 [expr {1.0/[lindex [dict get $vectors yv2] $low 0]}]
    set mid [handterms::nearest $freq 1e5]
    set w [expr {2*$pi*[lindex $freq $mid]}]
    set cout [expr {[lindex [dict get $vectors yout] $mid 1]/$w - $cload - $cm2}]

    # slew currents, and the M7 to mirror current ratio from the pair steered both ways
    dict with op {}
    dict with divider {}
    set itail [expr {0.5*($itail_up + $itail_down)}]
    set ratio [expr {($i7_down - $i7_up)/$itail_down}]
    if {$ratio <= 0.0} {
        error "M7 does not follow the mirror: ratio $ratio"
    }
    set imirror [expr {$i7_op/$ratio}]

    # systematic offset of the pair, referred to its input, from the closed loop at 1 mA
    set vos [expr {$div_beta*$vout_op - $vref}]
} message]} {
    fail $message
}

# pass device, from its sweep at every drop
if {[catch {
    set names {v-sweep}
    for {set k 1} {$k <= [llength $drops]} {incr k} {
        lappend names id$k
    }
    set table [modelfit::read_table pass.txt $names]
    set vsg {}
    set vsd {}
    set id {}
    foreach drop $drops name [lrange $names 1 end] {
        foreach gate [dict get $table v-sweep] current [dict get $table $name] {
            lappend vsg [expr {$vdd - $gate}]
            lappend vsd $drop
            lappend id $current
        }
    }
    set pass [modelfit::pass_fit $vsg $vsd $id $temp]
} message]} {
    fail $message
}

# bias start and soft-start, on the core alone
if {[catch {
    set tran [modelfit::read_table tran.txt {time vin ok rs step start}]
    dict with tran {}
    set release [modelfit::crossing $time $ok 0.6 rise]
    set vin_start [modelfit::value_at $time $vin $release]
    set rs_release [modelfit::value_at $time $rs $release]
    set rs_settled [modelfit::crossing $time $rs [expr {0.98*$vref}] rise $release]
    set tau_ss [expr {($rs_settled - $release)/log(($vref - $rs_release)/(0.02*$vref))}]
} message]} {
    fail $message
}

# load step and start-up of the transistors, measured as the model's are below.
# A figure that cannot be measured is left out, so its row fails, and the rest
# are still reported.
proc measure {time vout start} {
    set figures [dict create]
    if {[catch {modelfit::load_step $time $vout 60e-6 81e-6 100e-6} step]} {
        puts stderr "model: load step: $step"
    } else {
        set figures $step
    }
    if {[catch {modelfit::settle_time $time $start 1.2 0.02} settled]} {
        puts stderr "model: start-up: $settled"
    } else {
        dict set figures startup_us [expr {1e6*($settled - 20e-6)}]
    }
    return $figures
}
set circuit [measure $time $step $start]

# the model

set parameters [dict create \
    CLOAD $cload VIN_START $vin_start TAU_SS $tau_ss \
    VOS $vos GM1 $gm1 ITAIL $itail R1 $r1 C1 $c1 V1Q $v1_op GMFB $gmfb CX $cx IMIRROR $imirror \
    CM1 $cm1 RM1 $rm1 CM2 $cm2 \
    GM2 $gm2 R2 $r2 C2 $c2 I2 $i6_max I5MAX $i5_max VSG2 $vsg2_op GM7 $gm7 I7Q $i7_op \
    IS [dict get $pass is] VT [dict get $pass vt] N [dict get $pass n] \
    LAMBDA [dict get $pass lambda] THETA [dict get $pass theta] \
    SIGMA [dict get $pass sigma] M [dict get $pass m] TEMP $temp \
    COUT $cout BETA $div_beta GDIV $div_g]
set overrides {}
dict for {name value} $parameters {
    lappend overrides [format ".%s(%.8g)" $name $value]
}
set overrides [join $overrides ", "]

set stimulus [string map [list @OVERRIDES@ $overrides @VDD@ $vdd @VSTART@ $vstart @VREF@ $vref @RLOAD@ $rload] {
`timescale 1ns / 1ps

module model_bench;
    real t, vref, vin_step, vin_start, iload_step, iload_start, vout_step, vout_start;
    integer file;

    wacrail #(@OVERRIDES@) step (.vin(vin_step), .vref(vref), .iload(iload_step), .vout(vout_step));
    wacrail #(@OVERRIDES@) start (.vin(vin_start), .vref(vref), .iload(iload_start), .vout(vout_start));

    function automatic real ramp(input real time_us, input real t0, input real t1, input real v0, input real v1);
        ramp = time_us <= t0 ? v0 : (time_us >= t1 ? v1 : v0 + (v1 - v0) * (time_us - t0) / (t1 - t0));
    endfunction

    always #1 begin
        t = $realtime * 1e-3;
        vref = ramp(t, 0.0, 1.0, 0.0, @VREF@);
        vin_step = ramp(t, 0.0, 20.0, 0.0, @VDD@);
        vin_start = ramp(t, 20.0, 30.0, 0.0, @VSTART@);
        iload_step = vout_step / @RLOAD@ + ramp(t, 60.0, 61.0, 0.0, 4e-3) - ramp(t, 81.0, 82.0, 0.0, 4e-3);
        iload_start = vout_start / @RLOAD@;
    end

    initial begin
        file = $fopen("model.txt", "w");
        $fdisplay(file, "time step start");
        repeat (10000) begin
            #10;
            $fdisplay(file, "%.9e %.9e %.9e", $realtime * 1e-9, vout_step, vout_start);
        end
        $fclose(file);
        $finish;
    end
endmodule
}]
set channel [open [file join $work model_bench.sv] w]
puts $channel $stimulus
close $channel

file delete -force model.vvp model.txt
if {[catch {
    exec iverilog -g2012 -o model.vvp [file join $root model wacrail.sv] model_bench.sv >& iverilog.log
    exec vvp -n model.vvp >& vvp.log
} message]} {
    fail "the model did not run: $message"
}

if {[catch {modelfit::read_table model.txt {time step start}} run]} {
    fail $run
}
set model [measure [dict get $run time] [dict get $run step] [dict get $run start]]

# report

dict for {name value} $parameters {
    puts [format "%s = %.6g" [string tolower $name] $value]
}
foreach name {err_pct gm_err_pct} {
    puts [format "pass_%s = %.6g" $name [dict get $pass $name]]
}
foreach name {vout_dc undershoot_mv overshoot_mv startup_us} {
    if {[dict exists $circuit $name]} {
        puts [format "circuit_%s = %.6g" $name [dict get $circuit $name]]
    }
    if {[dict exists $model $name]} {
        puts [format "%s = %.6g" $name [dict get $model $name]]
    }
}
foreach name {undershoot overshoot startup} unit {mv mv us} {
    set key ${name}_$unit
    if {[dict exists $model $key] && [dict exists $circuit $key]} {
        puts [format "%s_err_pct = %.6g" $name \
            [modelfit::error_pct [dict get $model $key] [dict get $circuit $key]]]
    }
}
