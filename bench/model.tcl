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

# the stages are measured at 1 mA, where the load step starts
set iload 1e-3
set rload 1200.0
set vref 0.6
set vstart 1.8
set vstop 1.1

# The EN start-up is judged at 10 mA, where no parameter is measured.
set ienable 10e-3

# event times of the transients, in seconds
set time_ref 1e-6
set time_supply 20e-6
set time_ramp 20e-6
set time_ramp_end 30e-6
set time_fall 60e-6
set time_fall_end 90e-6
set time_enable 40e-6
set time_rise 60e-6
set time_return 81e-6
set time_edge 1e-6
set time_stop 100e-6

proc write_deck {name text} {
    set path [file join $::work $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc preamble {title} {
    return "$title\n.include $::header\n[regbench::netlist $::netlist].param vdd=$::vdd iload=$::iload cload=$::cload\n[regbench::solver]"
}

proc us {seconds} {
    format %gu [expr {$seconds*1e6}]
}

# stage figures: operating point, small signal, slew currents and the pair's offset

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
append deck [copy j] [drive j xregj.xcore.v1] [short j v2j]
append deck [copy k] [drive k voutk] [short k1 v2k] [short k2 xregk.xcore.x]

# slew: the pair steered to either side with v1 and vout held, and stage 2 with v1 low or high
set v2hold [expr {$vdd - 0.6}]
append deck [copy p closed 1 outport m7p] "vfbp fbp 0 0\nvfp xregp.xcore.v1 0 0.5\nvm7p voutp m7p 0\nvop voutp 0 1.2\n"
append deck [copy q closed 1 outport m7q] "vfbq fbq 0 $vdd\nvfq xregq.xcore.v1 0 0.5\nvm7q voutq m7q 0\nvoq voutq 0 1.2\n"
append deck [copy r] "vf1r xregr.xcore.v1 0 0\nvf2r v2r 0 $v2hold\n"
append deck [copy s] "vf1s xregs.xcore.v1 0 [expr {$vdd - 0.2}]\nvf2s v2s 0 $v2hold\n"

# Open-loop offset of the pair: fb at the reference and v1 at the level of the closed
# copy, set once that is known. The current into the v1 source over gm1 is the offset.
append deck [copy o closed 1] "vfbo fbo 0 $vref\nvv1o xrego.xcore.v1 0 0.6\n"

append deck {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let v1_op = v(xrega.xcore.v1)
alter vv1o dc = v1_op
op
let v1_op = v(xrega.xcore.v1)
let vsg2_op = v(vina) - v(v2a)
let i7_op = i(vm7a)
let vout_op = v(vouta)
let itail_up = i(vfp)
let itail_down = -i(vfq)
let i7_up = i(vm7p)
let i7_down = i(vm7q)
let i6_max = i(vf2r)
let i5_max = i(vf2r) - i(vf2s)
let ioffset = i(vv1o)
print v1_op vsg2_op i7_op vout_op itail_up itail_down i7_up i7_down i6_max i5_max ioffset
ac dec 20 1 1g
@STAGES@
let y1 = -i(vdrj)/v(xregj.xcore.v1)
let yout = -i(vdrk)/v(voutk)
wrdata stages.txt a1 a2 a3 beta gm1 gm2 gm3 yx gm7 yn1 ycm yv2 y1 yout
quit 0
.endc
.end
}
set stagedeck [write_deck stages [string map [list @STAGES@ [string trim [regbench::stage_vectors]]] $deck]]

# divider, pass device and the output pull-down, each alone

set deck [preamble "wacrail model, divider, pass device and pull-down"]
append deck "vdiv top 0 1.2\nxdiv top fb 0 wacrail_div\n"
append deck "vin pin 0 $vdd\nvgate gate 0 0\n"
set drops {0.02 0.05 0.1 0.2 0.3 0.45 0.6 0.75}
set index 0
foreach drop $drops {
    incr index
    append deck "xpass$index pin gate drain$index wacrail_pass\n"
    append deck "vdrain$index drain$index 0 [expr {$vdd - $drop}]\n"
}
set vpull 0.1
append deck "vrefoff refoff 0 $vref\nvfboff fboff 0 0\nvvoff voff 0 $vpull\n"
append deck "xcoreoff pin refoff 0 fboff voff v2off voff 0 wacrail_core\n"
append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nop\n"
append deck "let div_g = -i(vdiv)/1.2\nlet div_beta = v(fb)/1.2\nlet g_pull = -i(vvoff)/$vpull\n"
append deck "print div_g div_beta g_pull\n"
append deck "dc vgate 0 $vdd 0.005\n"
set names {}
for {set k 1} {$k <= [llength $drops]} {incr k} {
    append deck "let id$k = i(vdrain$k)\n"
    lappend names id$k
}
append deck "wrdata pass.txt $names\nquit 0\n.endc\n.end\n"
set passdeck [write_deck pass $deck]

# transients: the core alone on the input's ramp and on the rise of en, and the
# regulator's load step, start-up and EN start-up

set ramp "pwl(0 0 [us $time_ramp] 0 [us $time_ramp_end] $vstart [us $time_fall] $vstart [us $time_fall_end] $vstop)"
set supply "pwl(0 0 [us $time_supply] $vdd)"
set enable "pwl(0 0 [us $time_enable] 0 [us [expr {$time_enable + $time_edge}]] $vdd)"
set step "pwl(0 0 [us $time_rise] 0 [us [expr {$time_rise + $time_edge}]] 4m [us $time_return] 4m [us [expr {$time_return + $time_edge}]] 0)"
set startup "pwl(0 0 [us $time_ramp] 0 [us $time_ramp_end] $vstart)"

set deck [preamble "wacrail model, transients"]
append deck "
vrefsrc refsrc 0 pwl(0 0 [us $time_ref] $vref)

* core alone on the input's ramp and fall, fb held at vss so that the soft-start starts from zero
vsupc supc 0 $ramp
rsupc supc vinc 0.5
rrefc refsrc vrefc 1k
vfbc fbc 0 0
renc vinc enc 100k
xcorec vinc vrefc enc fbc outc v2c outc 0 wacrail_core
rloadc outc 0 100k
cv2c v2c 0 1p

* core alone, en rising with the input present
vsupe supe 0 $supply
rsupe supe vine 0.5
rrefe refsrc vrefe 1k
vfbe fbe 0 0
vene ensrce 0 $enable
rene ensrce ene 1k
xcoree vine vrefe ene fbe oute v2e oute 0 wacrail_core
rloade oute 0 100k
cv2e v2e 0 1p

* load step, 1 mA by resistor and 4 mA with 1 us edges
vsups sups 0 $supply
rsups sups vins 0.5
rrefs refsrc vrefs 1k
rens vins ens 100k
xregs vins vrefs ens fbs fbs vouts v2s vouts vouts 0 wacrail_open
rloads vouts 0 $rload
isteps vouts 0 $step
cloads vouts 0 {cload}

* start-up from the input ramp
vsupu supu 0 $startup
rsupu supu vinu 0.5
rrefu refsrc vrefu 1k
renu vinu enu 100k
xregu vinu vrefu enu fbu fbu voutu v2u voutu voutu 0 wacrail_open
rloadu voutu 0 $rload
cloadu voutu 0 {cload}

* start-up from the rise of en with the input present, at the EN start-up's load
vsupn supn 0 $supply
rsupn supn vinn 0.5
rrefn refsrc vrefn 1k
venn ensrcn 0 $enable
renn ensrcn enn 1k
xregn vinn vrefn enn fbn fbn voutn v2n voutn voutn 0 wacrail_open
rloadn voutn 0 [expr {1.2/$ienable}]
cloadn voutn 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinc) v(xcorec.ok) v(xcorec.rs) v(xcorec.sten) v(ene) v(xcoree.ok) v(vouts) v(voutu) v(voutn)
tran 10n [us $time_stop]
let vin = v(vinc)
let ok = v(xcorec.ok)
let rs = v(xcorec.rs)
let sten = v(xcorec.sten)
let en = v(ene)
let enabled = v(xcoree.ok)
let step = v(vouts)
let start = v(voutu)
let enable = v(voutn)
wrdata tran.txt vin ok rs sten en enabled step start enable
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
        {v1_op vsg2_op i7_op vout_op itail_up itail_down i7_up i7_down i6_max i5_max ioffset} stages.log]
    set alone [modelfit::log_figures $log(pass) {div_g div_beta g_pull} pass.log]

    set stages [loopgain::read_wrdata stages.txt 14]
    set freq [dict get $stages freq]
    set vectors [dict create]
    foreach name [dict get $stages names] vector [dict get $stages vectors] {
        dict set vectors $name $vector
    }
    set figures [handterms::figures $freq $vectors]
    set rm1 [dict get $figures rm1]
    set cm1 [dict get $figures cm1]
    set cm2 [dict get $figures cm2]
    set gm1 [dict get $figures gm1]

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
    set itail [expr {0.5*([dict get $op itail_up] + [dict get $op itail_down])}]
    set ratio [expr {([dict get $op i7_down] - [dict get $op i7_up])/[dict get $op itail_down]}]
    if {$ratio <= 0.0} {
        error "M7 does not follow the mirror: ratio $ratio"
    }
    set imirror [expr {[dict get $op i7_op]/$ratio}]

    # offset of the pair referred to its input, from the open-loop copy
    set vos [expr {[dict get $op ioffset]/$gm1}]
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

# Bias start, detector trips, soft-start and the enable delay, on the core alone. The
# bias counts as started at the last fall of sten below half the input before the release.
if {[catch {
    set tran [modelfit::read_table tran.txt {time vin ok rs sten en enabled step start enable}]
    set time [dict get $tran time]
    set vin [dict get $tran vin]
    set ok [dict get $tran ok]
    set rs [dict get $tran rs]
    set release [modelfit::crossing $time $ok [expr {0.5*$vstart}] rise $time_ramp]
    set margin {}
    foreach sten [dict get $tran sten] level $vin {
        lappend margin [expr {$sten - 0.5*$level}]
    }
    set fall {}
    set after $time_ramp
    while {![catch {modelfit::crossing $time $margin 0.0 fall $after} next] && $next <= $release} {
        set fall $next
        set after [expr {$next + 1e-9}]
    }
    if {$fall eq ""} {
        error "sten never falls before the release at [expr {1e6*$release}] us"
    }
    set vin_bias [modelfit::value_at $time $vin $fall]
    set vin_start [modelfit::value_at $time $vin $release]
    set vin_stop [modelfit::value_at $time $vin \
        [modelfit::crossing $time $ok [expr {0.5*$vstop}] fall $time_fall]]
    set rs_release [modelfit::value_at $time $rs $release]
    set rs_settled [modelfit::crossing $time $rs [expr {0.98*$vref}] rise $release]
    set tau_ss [expr {($rs_settled - $release)/log(($vref - $rs_release)/(0.02*$vref))}]
    set en_edge [modelfit::crossing $time [dict get $tran en] [expr {0.5*$vdd}] rise $time_enable]
    set enabled [modelfit::crossing $time [dict get $tran enabled] [expr {0.5*$vdd}] rise $time_enable]
    set t_enable [expr {$enabled - $en_edge}]
} message]} {
    fail $message
}

# Load step, start-up and EN start-up, measured alike on the transistors and on the
# model. A figure that cannot be measured is left out, so its row fails, and the rest
# are still reported.
proc measure {step start enable} {
    set figures [dict create]
    if {[catch {modelfit::load_step {*}$step $::time_rise $::time_return $::time_stop} result]} {
        puts stderr "model: load step: $result"
    } else {
        set figures $result
    }
    if {[catch {modelfit::settle_time {*}$start 1.2 0.02} settled]} {
        puts stderr "model: start-up: $settled"
    } else {
        dict set figures startup_us [expr {1e6*($settled - $::time_ramp)}]
    }
    if {[catch {modelfit::settle_time {*}$enable 1.2 0.02} settled]} {
        puts stderr "model: EN start-up: $settled"
    } else {
        dict set figures enable_us [expr {1e6*($settled - $::en_edge)}]
    }
    return $figures
}
set circuit [measure [list $time [dict get $tran step]] [list $time [dict get $tran start]] \
    [list $time [dict get $tran enable]]]

# the model, on model/agreement.sv with every parameter passed in

set parameters [dict create \
    CLOAD $cload VIN_BIAS $vin_bias VIN_START $vin_start VIN_STOP $vin_stop \
    T_ENABLE $t_enable TAU_SS $tau_ss GPULL [dict get $alone g_pull] \
    VOS $vos GM1 $gm1 ITAIL $itail R1 $r1 C1 $c1 V1Q [dict get $op v1_op] \
    GMFB [dict get $figures gmfb] CX [dict get $figures cx] IMIRROR $imirror \
    CM1 $cm1 RM1 $rm1 CM2 $cm2 \
    GM2 [dict get $figures gm2] R2 $r2 C2 [dict get $figures c2] I2 [dict get $op i6_max] \
    I5MAX [dict get $op i5_max] VSG2 [dict get $op vsg2_op] GM7 [dict get $figures gm7] \
    I7Q [dict get $op i7_op] \
    IS [dict get $pass is] VT [dict get $pass vt] N [dict get $pass n] \
    LAMBDA [dict get $pass lambda] THETA [dict get $pass theta] \
    SIGMA [dict get $pass sigma] M [dict get $pass m] TEMP $temp \
    COUT $cout BETA [dict get $alone div_beta] GDIV [dict get $alone div_g]]
set stimulus [dict create VDD $vdd VSTART $vstart VREF $vref RLOAD $rload RENABLE [expr {1.2/$ienable}] \
    TIME_REF $time_ref TIME_SUPPLY $time_supply TIME_RAMP $time_ramp TIME_RAMP_END $time_ramp_end \
    TIME_ENABLE $en_edge TIME_RISE $time_rise TIME_RETURN $time_return TIME_EDGE $time_edge \
    TIME_STOP $time_stop]
set options {}
dict for {name value} [dict merge $parameters $stimulus] {
    lappend options [format "-Pagreement.%s=%.10g" $name $value]
}

file delete -force model.vvp step.txt start.txt enable.txt
if {[catch {
    exec iverilog -g2012 -s agreement {*}$options -o model.vvp \
        [file join $root model wacrail.sv] [file join $root model agreement.sv] >& iverilog.log
    exec vvp -n model.vvp >& vvp.log
} message]} {
    fail "the model did not run: $message"
}

if {[catch {
    foreach name {step start enable} {
        set run [modelfit::read_table $name.txt {time vout}]
        set $name [list [dict get $run time] [dict get $run vout]]
    }
} message]} {
    fail $message
}
set model [measure $step $start $enable]

# report

dict for {name value} $parameters {
    puts [format "%s = %.6g" [string tolower $name] $value]
}
foreach name {err_pct gm_err_pct} {
    puts [format "pass_%s = %.6g" $name [dict get $pass $name]]
}
foreach name {vout_dc undershoot_mv overshoot_mv startup_us enable_us} {
    if {[dict exists $circuit $name]} {
        puts [format "circuit_%s = %.6g" $name [dict get $circuit $name]]
    }
    if {[dict exists $model $name]} {
        puts [format "%s = %.6g" $name [dict get $model $name]]
    }
}
foreach name {undershoot overshoot startup enable} unit {mv mv us us} {
    set key ${name}_$unit
    if {[dict exists $model $key] && [dict exists $circuit $key]} {
        puts [format "%s_err_pct = %.6g" $name \
            [modelfit::error_pct [dict get $model $key] [dict get $circuit $key]]]
    }
}
