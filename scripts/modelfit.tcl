package require Tcl 8.6
package require math::optimize
package require math::statistics

source [file join [file dirname [file normalize [info script]]] loopgain.tcl]

namespace eval modelfit {
    variable boltzmann_over_charge 8.617333262e-5
    variable fit_window {1e-4 30e-3}
    variable start_window {1e-6 30e-3}
    variable check_window {1e-4 1e-2}
    variable check_vsd 0.1
    variable fit_restarts 6
    variable fit_iterations 1200
    variable fit_points 400
    variable fit_floor 1e-10
}

# number checks

proc modelfit::check_numbers {values what} {
    readers::numbers $values "modelfit: $what"
    return
}

proc modelfit::check_series {times values what} {
    if {[llength $times] != [llength $values]} {
        error "modelfit: $what has [llength $times] times but [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "modelfit: $what needs at least two samples"
    }
    check_numbers $times "$what times"
    check_numbers $values "$what values"
    set previous {}
    foreach t $times {
        if {$previous ne "" && $t < $previous} {
            error "modelfit: $what times decrease at $t"
        }
        set previous $t
    }
}

# wrdata reader

# The file must come from wrdata with wr_singlescale and wr_vecnames set, for
# real vectors only. A repeated header name means wr_singlescale was unset or
# the vectors are complex, and is refused.
proc modelfit::read_table {path names} {
    if {[llength $names] == 0} {
        error "modelfit: no vector names asked of $path"
    }
    lassign [readers::table $path] header rows

    # header
    foreach label $header {
        if {[readers::is_number $label]} {
            error "modelfit: $path has no wr_vecnames header"
        }
        if {[llength [lsearch -all -exact $header $label]] > 1} {
            error "modelfit: $path repeats \"$label\" in its header"
        }
    }
    set columns {}
    foreach name $names {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            error "modelfit: $path has no vector \"$name\" (header: $header)"
        }
        lappend columns $column
    }

    # rows
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    foreach row $rows {
        foreach name $names column $columns {
            dict lappend table $name [expr {double([lindex $row 1 $column])}]
        }
    }
    return $table
}

# waveform measures

proc modelfit::crossing {times values level edge {after {}}} {
    check_series $times $values "crossing"
    check_numbers [list $level] "crossing level"
    if {$edge ni {rise fall}} {
        error "modelfit: crossing edge must be rise or fall, not \"$edge\""
    }
    if {$after eq ""} {
        set after [lindex $times 0]
    }
    check_numbers [list $after] "crossing start"
    set sign [expr {$edge eq "rise" ? 1.0 : -1.0}]
    set level [expr {double($level)}]

    # start the search at the sample before the given time
    set start 0
    while {$start < [llength $times] - 2 && [lindex $times $start+1] <= $after} {
        incr start
    }
    for {set i $start} {$i < [llength $times] - 1} {incr i} {
        set t0 [lindex $times $i]
        set t1 [lindex $times $i+1]
        set v0 [expr {$sign*([lindex $values $i] - $level)}]
        set v1 [expr {$sign*([lindex $values $i+1] - $level)}]
        if {$t1 < $after || $v0 >= 0.0 || $v1 < 0.0} {
            continue
        }
        set t [expr {$t0 + ($t1 - $t0)*$v0/($v0 - $v1)}]
        if {$t >= $after} {
            return $t
        }
    }
    error "modelfit: no $edge crossing of $level after $after"
}

proc modelfit::value_at {times values t} {
    check_series $times $values "value_at"
    check_numbers [list $t] "value_at time"
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "modelfit: time $t lies outside the record [lindex $times 0] to [lindex $times end]"
    }
    for {set i 0} {$i < [llength $times] - 1} {incr i} {
        set t1 [lindex $times $i+1]
        if {$t <= $t1} {
            set t0 [lindex $times $i]
            set v0 [lindex $values $i]
            set v1 [lindex $values $i+1]
            if {$t1 == $t0} {
                return [expr {double($v1)}]
            }
            return [expr {$v0 + ($v1 - $v0)*($t - $t0)/($t1 - $t0)}]
        }
    }
}

proc modelfit::settle_time {times values target band} {
    check_series $times $values "settle_time"
    check_numbers [list $target $band] "settle_time target and band"
    if {$band <= 0.0 || $target == 0.0} {
        error "modelfit: settle_time needs a positive band and a nonzero target"
    }
    set limit [expr {$band*abs($target)}]
    set last [expr {[llength $times] - 1}]
    if {abs([lindex $values $last] - $target) > $limit} {
        error "modelfit: the record ends outside the band, at [lindex $values $last]"
    }

    # last sample outside the band
    for {set i $last} {$i >= 0} {incr i -1} {
        if {abs([lindex $values $i] - $target) > $limit} {
            break
        }
    }
    if {$i < 0} {
        return [expr {double([lindex $times 0])}]
    }
    set v0 [lindex $values $i]
    set v1 [lindex $values $i+1]
    set edge [expr {$v0 > $target ? "upper" : "lower"}]
    set boundary [expr {$edge eq "upper" ? $target + $limit : $target - $limit}]
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    expr {$t0 + ($t1 - $t0)*($boundary - $v0)/($v1 - $v0)}
}

# least, greatest and time-weighted mean of the samples between two times
proc modelfit::window {times values from to} {
    check_series $times $values "window"
    check_numbers [list $from $to] "window limits"
    set low Inf
    set high -Inf
    set area 0.0
    set first {}
    set previous {}
    foreach t $times v $values {
        if {$t < $from || $t > $to} {
            continue
        }
        set low [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
        if {$previous eq ""} {
            set first $t
        } else {
            lassign $previous t0 v0
            set area [expr {$area + 0.5*($v + $v0)*($t - $t0)}]
        }
        set previous [list $t $v]
    }
    if {$previous eq "" || [lindex $previous 0] == $first} {
        error "modelfit: fewer than two samples between $from and $to"
    }
    dict create low $low high $high mean [expr {$area/([lindex $previous 0] - $first)}]
}

# Undershoot and overshoot of a load step that rises at rise and returns at
# fall, each against the level held over the 2 us before its edge.
proc modelfit::load_step {times values rise fall stop} {
    set light [dict get [window $times $values [expr {$rise - 2e-6}] $rise] mean]
    set heavy [dict get [window $times $values [expr {$fall - 2e-6}] $fall] mean]
    set low [dict get [window $times $values $rise $fall] low]
    set high [dict get [window $times $values $fall $stop] high]
    dict create vout_dc $light undershoot_mv [expr {1e3*($light - $low)}] \
        overshoot_mv [expr {1e3*($high - $heavy)}]
}

# "name = number" lines of an ngspice log or a command's output, each name once
proc modelfit::log_figures {text names what} {
    readers::figures $text $names "modelfit: $what"
}

proc modelfit::error_pct {value reference} {
    check_numbers [list $value $reference] "error_pct"
    if {$reference == 0.0} {
        error "modelfit: error_pct has a zero reference"
    }
    expr {100.0*abs($value - $reference)/abs($reference)}
}

# pass device current

# ln(1 + y) that keeps its precision for small y, so the current still falls
# as exp(vsg/(N ut)) far below threshold
proc modelfit::log1p {y} {
    set u [expr {1.0 + $y}]
    if {$u == 1.0} {
        return $y
    }
    expr {log($u)*$y/($u - 1.0)}
}

proc modelfit::softplus {x} {
    if {$x > 0.0} {
        expr {$x + [log1p [expr {exp(-$x)}]]}
    } else {
        log1p [expr {exp($x)}]
    }
}

proc modelfit::thermal_voltage {temp_c} {
    variable boltzmann_over_charge
    check_numbers [list $temp_c] "temperature"
    expr {$boltzmann_over_charge*($temp_c + 273.15)}
}

proc modelfit::pass_current {params vsg vsd temp_c} {
    foreach key {is vt n lambda theta sigma m} {
        if {![dict exists $params $key]} {
            error "modelfit: pass parameters lack \"$key\""
        }
        set $key [dict get $params $key]
    }
    check_numbers [list $is $vt $n $lambda $theta $sigma $m $vsg $vsd] "pass_current argument"
    expr {$is*[pass_shape [thermal_voltage $temp_c] $vt $n $lambda $theta $sigma $m $vsg $vsd]}
}

# current at unit IS
proc modelfit::pass_shape {ut vt n lambda theta sigma m vsg vsd} {
    set scale [expr {2.0*$n*$ut}]
    set threshold [expr {$vt - $sigma*$vsd}]
    set forward [softplus [expr {($vsg - $threshold)/$scale}]]
    set reverse [softplus [expr {($vsg - $threshold - $m*$vsd)/$scale}]]
    expr {($forward*$forward - $reverse*$reverse)*(1.0 + $lambda*$vsd)
          /(1.0 + $theta*$scale*$forward)}
}

# pass device fit

# Squared log error over the fit points, which are flat {vsg vsd log_id}
# triples. A parameter set that gives no current, or a negative one, costs a
# large number rather than raising an error, so the simplex steps back.
proc modelfit::fit_cost {points ut log_is vt n lambda theta sigma m} {
    if {$n <= 0.0 || $m <= 0.0} {
        return 1e30
    }
    set scale [expr {2.0*$n*$ut}]
    set sum 0.0
    foreach {vsg vsd log_id} $points {
        set qf [expr {($vsg - $vt + $sigma*$vsd)/$scale}]
        set qr [expr {$qf - $m*$vsd/$scale}]
        set forward [expr {$qf > 0.0 ? $qf + log(1.0 + exp(-$qf)) : log(1.0 + exp($qf))}]
        set reverse [expr {$qr > 0.0 ? $qr + log(1.0 + exp(-$qr)) : log(1.0 + exp($qr))}]
        set numerator [expr {($forward*$forward - $reverse*$reverse)*(1.0 + $lambda*$vsd)}]
        set denominator [expr {1.0 + $theta*$scale*$forward}]
        if {$numerator <= 0.0 || $denominator <= 0.0} {
            return 1e30
        }
        set sum [expr {$sum + ($log_is + log($numerator/$denominator) - $log_id)**2}]
    }
    expr {$sum/([llength $points]/3)}
}

# curves of equal vsd, as {vsg id} pairs in rising vsg
proc modelfit::curves {vsg_list vsd_list id_list} {
    set curves [dict create]
    foreach vsg $vsg_list vsd $vsd_list id $id_list {
        dict lappend curves [expr {double($vsd)}] [list [expr {double($vsg)}] [expr {double($id)}]]
    }
    dict for {vsd curve} $curves {
        dict set curves $vsd [lsort -real -index 0 $curve]
    }
    return $curves
}

# The start point is read off the curve at the largest vsd, down to weak
# inversion: N from its steepest log slope, VT from the tangent at the steepest
# slope of sqrt(id), LAMBDA from its median ratio to the next curve down.
# THETA and SIGMA start at zero and M at N.
proc modelfit::pass_start {curves ut} {
    variable start_window
    lassign $start_window low high
    set levels [lsort -real [dict keys $curves]]
    set top_vsd [lindex $levels end]
    set top [dict get $curves $top_vsd]

    # slopes
    set log_slope 0.0
    set root_slope 0.0
    foreach a [lrange $top 0 end-1] b [lrange $top 1 end] {
        lassign $a vsg_a id_a
        lassign $b vsg_b id_b
        if {$id_a < $low || $id_b > $high || $id_b < $low || $vsg_b == $vsg_a} {
            continue
        }
        set log_slope [expr {max($log_slope, log($id_b/$id_a)/($vsg_b - $vsg_a))}]
        set slope [expr {(sqrt($id_b) - sqrt($id_a))/($vsg_b - $vsg_a)}]
        if {$slope > $root_slope} {
            set root_slope $slope
            set root_point $a
        }
    }
    if {$log_slope <= 0.0 || $root_slope <= 0.0} {
        error "modelfit: the curve at vsd $top_vsd does not rise with vsg inside the fit window"
    }
    set n [expr {1.0/($log_slope*$ut)}]
    lassign $root_point vsg_root id_root
    set vt [expr {$vsg_root - sqrt($id_root)/$root_slope}]

    # ratio of the two highest curves
    set lower_vsd [lindex $levels end-1]
    set ratios {}
    foreach a [dict get $curves $lower_vsd] b $top {
        lassign $a vsg_a id_a
        lassign $b vsg_b id_b
        if {$vsg_a eq "" || $vsg_b eq "" || $vsg_a != $vsg_b || $id_a < $low || $id_b > $high} {
            continue
        }
        set ratio [expr {$id_b/$id_a}]
        set span [expr {$top_vsd - $ratio*$lower_vsd}]
        if {$span > 0.0} {
            lappend ratios [expr {($ratio - 1.0)/$span}]
        }
    }
    set lambda 0.0
    if {[llength $ratios]} {
        set lambda [expr {max([math::statistics::median $ratios], 0.0)}]
    }
    list $vt $n $lambda 0.0 0.0 $n
}

# ln IS that best matches the fit points for the other four parameters
proc modelfit::log_is_offset {points ut vt n lambda theta sigma m} {
    set offsets {}
    foreach {vsg vsd log_id} $points {
        set shape [pass_shape $ut $vt $n $lambda $theta $sigma $m $vsg $vsd]
        if {$shape <= 0.0} {
            error "modelfit: the start point gives no current at vsg $vsg, vsd $vsd"
        }
        lappend offsets [expr {$log_id - log($shape)}]
    }
    math::statistics::mean $offsets
}

proc modelfit::pass_fit {vsg_list vsd_list id_list temp_c} {
    variable fit_window
    variable fit_restarts
    variable fit_iterations
    variable fit_points
    variable fit_floor
    set count [llength $vsg_list]
    if {[llength $vsd_list] != $count || [llength $id_list] != $count} {
        error "modelfit: pass_fit lists differ in length"
    }
    check_numbers $vsg_list "pass_fit vsg"
    check_numbers $vsd_list "pass_fit vsd"
    check_numbers $id_list "pass_fit id"
    set ut [thermal_voltage $temp_c]
    set curves [curves $vsg_list $vsd_list $id_list]
    if {[dict size $curves] < 2} {
        error "modelfit: pass_fit needs curves at two vsd values at least"
    }

    # fit points
    lassign $fit_window low high
    set selected {}
    foreach vsg $vsg_list vsd $vsd_list id $id_list {
        if {$id >= $low && $id <= $high} {
            lappend selected $vsg $vsd [expr {log($id)}]
        }
    }
    set total [expr {[llength $selected]/3}]
    if {$total < 10} {
        error "modelfit: only $total points lie between $low and $high A"
    }

    # Thin a dense sweep to a few hundred points, taking every k-th one, to
    # keep a fit to a few seconds. A 5 mV grid is far finer than any bend of
    # the curves.
    set stride [expr {max(1, $total/$fit_points)}]
    set points {}
    for {set k 0} {$k < $total} {incr k $stride} {
        lappend points {*}[lrange $selected [expr {3*$k}] [expr {3*$k + 2}]]
    }

    # Restart the simplex from its best vertex with the full steps, so it does
    # not stop on a flat stretch. A restart that gains nothing ends the search,
    # and so does a cost at the floor, about 10 ppm rms.
    lassign [pass_start $curves $ut] vt n lambda theta sigma m
    set x [list [log_is_offset $points $ut $vt $n $lambda $theta $sigma $m] $vt $n $lambda $theta $sigma $m]
    set steps [list 0.5 0.05 [expr {0.1*$n}] [expr {0.05 + 0.2*$lambda}] 0.2 0.05 [expr {0.1*$n}]]
    set cost [fit_cost $points $ut {*}$x]
    set objective [list [namespace which fit_cost] $points $ut]
    for {set pass 0} {$pass <= $fit_restarts} {incr pass} {
        set result [math::optimize::nelderMead $objective $x -scale $steps \
                -ftol 1e-6 -maxiter $fit_iterations]
        set gain [expr {$cost - [dict get $result y]}]
        if {$gain > 0.0} {
            set x [dict get $result x]
            set cost [dict get $result y]
        }
        if {$cost < $fit_floor || ($pass > 0 && $gain <= 1e-6*$cost)} {
            break
        }
    }

    lassign $x log_is vt n lambda theta sigma m
    set params [dict create is [expr {exp($log_is)}] vt $vt n $n lambda $lambda theta $theta \
            sigma $sigma m $m]
    dict merge $params [pass_errors $params $curves $temp_c]
}

# Largest relative errors of id and of gm = d id / d vsg over the check
# points. Both gm are the same difference on the data's own vsg grid, central
# inside a curve and one-sided at its ends.
proc modelfit::pass_errors {params curves temp_c} {
    variable check_window
    variable check_vsd
    lassign $check_window low high
    set err 0.0
    set gm_err 0.0
    set checked 0
    dict for {vsd curve} $curves {
        set last [expr {[llength $curve] - 1}]
        if {$vsd < $check_vsd || $last < 1} {
            continue
        }
        for {set i 0} {$i <= $last} {incr i} {
            lassign [lindex $curve $i] vsg id
            if {$id < $low || $id > $high} {
                continue
            }
            set fit [pass_current $params $vsg $vsd $temp_c]
            set err [expr {max($err, [error_pct $fit $id])}]

            lassign [lindex $curve [expr {max($i - 1, 0)}]] vsg_before id_before
            lassign [lindex $curve [expr {min($i + 1, $last)}]] vsg_after id_after
            set step [expr {$vsg_after - $vsg_before}]
            if {$step <= 0.0} {
                error "modelfit: vsg repeats at $vsg on the curve at vsd $vsd"
            }
            set gm [expr {($id_after - $id_before)/$step}]
            set gm_fit [expr {([pass_current $params $vsg_after $vsd $temp_c]
                               - [pass_current $params $vsg_before $vsd $temp_c])/$step}]
            set gm_err [expr {max($gm_err, [error_pct $gm_fit $gm])}]
            incr checked
        }
    }
    if {$checked == 0} {
        error "modelfit: no point lies between $low and $high A at vsd >= $check_vsd"
    }
    dict create err_pct $err gm_err_pct $gm_err
}
