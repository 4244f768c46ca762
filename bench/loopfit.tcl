#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts handterms.tcl]
source [file join $root scripts regbench.tcl]

set header [regbench::need SIGNOFF_HEADER]
set netlist [regbench::need SIGNOFF_NETLIST]
set work [regbench::need SIGNOFF_DIR]
set iload [regbench::need SIGNOFF_ILOAD]
set cload [regbench::need SIGNOFF_CLOAD]
namespace import regbench::copy regbench::short regbench::drive

if {[catch {regbench::seed $header $netlist $work $iload $cload} message]} {
    puts stderr "loopfit: $message"
    exit 1
}

set deck "wacrail loop fit\n.include $header\n[regbench::netlist $netlist]"
append deck ".param iload=$iload cload=$cload\n"
append deck [regbench::solver]
append deck "vrefsrc refsrc 0 0.6\n"

# closed loop, Middlebrook break at fb
append deck [copy a closed 1]
append deck "vinja fba fbda dc 0 ac 1\niinja 0 fba dc 0 ac 0\n"

append deck [regbench::stage_copies]

append deck {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 10m 1g
let tv = -v(fbda)/v(fba)
@STAGES@
wrdata stages.txt a1 a2 a3 beta gm1 gm2 gm3 yx gm7 yn1 ycm yv2
alter @vinja[acmag]=0
alter @iinja[acmag]=1
ac dec 20 10m 1g
let ti = i(vinja)/(1 - i(vinja))
wrdata loop.txt ac1.tv ti
quit 0
.endc
.end
}

set deck [string map [list @STAGES@ [string trim [regbench::stage_vectors]]] $deck]
set deckfile [file join $work loopfit.sp]
set channel [open $deckfile w]
puts $channel $deck
close $channel

# simulate
cd $work
file delete -force stages.txt loop.txt
if {[catch {regbench::simulate $deckfile} message]} {
    puts stderr "loopfit: $message"
    exit 1
}

set stages [loopgain::read_wrdata stages.txt 12]
set vectors [dict create]
foreach name [dict get $stages names] vector [dict get $stages vectors] {
    dict set vectors $name $vector
}
set figures [handterms::figures [dict get $stages freq] $vectors]
set hand [handterms::derive $figures $cload]

set loopdata [loopgain::read_wrdata loop.txt 2]
set loopfreq [dict get $loopdata freq]

# loop gain and its fit over the band up to 30 f_u
lassign [dict get $loopdata vectors] tv ti
set loop [loopgain::middlebrook $tv $ti]
set margin [loopgain::phase_margin $loopfreq $loop]
set ugf [dict get $margin ugf_hz]
set band_freq {}
set band_loop {}
foreach f $loopfreq t $loop {
    if {$f <= 30.0*$ugf} {
        lappend band_freq $f
        lappend band_loop $t
    }
}
set fit [loopgain::fit $band_freq $band_loop]
set errors [loopgain::fit_errors $band_freq $band_loop [dict get $fit curve] $ugf]

set fitted [handterms::fitted $fit $ugf]
set comparison [handterms::compare $fitted $hand]

# report
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
foreach term $handterms::terms {
    puts [format "fit_%s = %.6g" $term [dict get $fitted $term]]
    puts [format "hand_%s = %.6g" $term [dict get $hand $term]]
}
puts [format "fit_err_db = %.6g" [dict get $errors db]]
puts [format "fit_err_deg = %.6g" [dict get $errors deg]]
puts "fit_rhp_roots = [dict get $comparison rhp_roots]"
puts [format "hand_ratio = %.6g" [dict get $comparison ratio]]
