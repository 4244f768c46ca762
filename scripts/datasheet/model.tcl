# model parameters and agreement, one column a corner, from the model
# bench's own logs
proc datasheet::model_tables {out} {
    variable corners
    set runs [runs $out model model_agreement]
    same_corners $runs
    set parameters {
        temp C "temperature, sets U_T of the pass device" vin_bias V "input at which the bias starts"
        vin_start V "input at which ok rises" vin_stop V "input at which ok falls"
        t_enable s "delay from EN to ok" tau_ss s "soft-start time constant"
        gpull S "output pull-down, EN low"
        vos V "pair offset at its input" gm1 S "pair transconductance" itail A "tail current" r1 Ohm "v1 resistance"
        c1 F "v1 capacitance" v1q V "v1 at rest" gmfb S "mirror diode transconductance"
        cx F "x capacitance" imirror A "mirror current at rest" cm1 F "Cm1" rm1 Ohm "Rm1"
        cm2 F "Cm2" gm2 S "M5 transconductance" r2 Ohm "v2 resistance" c2 F "v2 capacitance"
        i2 A "M6 current" i5max A "M5 current, v1 high" vsg2 V "v2 below vin at rest"
        gm7 S "M7 transconductance" i7q A "M7 current at rest" is A "pass IS" vt V "pass VT"
        n - "pass N" lambda 1/V "pass LAMBDA" theta 1/V "pass THETA" sigma - "pass SIGMA"
        m - "pass M" cout F "output capacitance besides CLOAD and Cm2" beta - "divider ratio"
        gdiv S "divider conductance"
    }
    set comparisons {
        pass_err_pct % "pass fit, largest current error" pass_gm_err_pct % "pass fit, largest gm error"
        circuit_undershoot_mv mV "undershoot, transistors" undershoot_mv mV "undershoot, model"
        undershoot_err_pct % "undershoot error" circuit_overshoot_mv mV "overshoot, transistors"
        overshoot_mv mV "overshoot, model" overshoot_err_pct % "overshoot error"
        circuit_startup_us us "start-up settling, transistors" startup_us us "start-up settling, model"
        startup_err_pct % "start-up error" vout_dc V "model output at 1 mA"
    }
    set names {}
    foreach {name unit about} [concat $parameters $comparisons] {
        lappend names $name
    }
    set figures {}
    foreach run $runs {
        set log [file join [dict get $run dir] command.log]
        lappend figures [readers::figures [readers::text $log] $names $log]
    }
    set table [list [concat Parameter Meaning Unit $corners]]
    foreach {name unit about} $parameters {
        set row [list [string toupper $name] $about $unit]
        foreach figure $figures {
            lappend row [format %.4g [dict get $figure $name]]
        }
        lappend table $row
    }
    set agreement [list [concat Figure Unit $corners]]
    foreach {name unit about} $comparisons {
        set row [list [string totitle $about 0 0] $unit]
        foreach figure $figures {
            lappend row [format %.4g [dict get $figure $name]]
        }
        lappend agreement $row
    }
    list $table $agreement
}
