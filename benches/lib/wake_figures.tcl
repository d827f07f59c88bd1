# -----------------------------------------------------------------------------
# wake_figures.tcl    wake-up figures from one recorded run
# -----------------------------------------------------------------------------

namespace eval wake {
    variable fail_time      1e6
    variable period         30.517578e-6
    variable vref_nominal   0.112
    variable vref_tc        0.003
    variable ccia_nominal   400e-9
    variable int_nominal    200e-9
}

# Falling edges of the sampling phase, where the ADC reads V_REF.
proc wake::sample_times {table vdd} {
    set times [measure::column $table time]
    set phase [measure::column $table v(phs)]
    set edges {}
    set start [lindex $times 0]
    while 1 {
        set edge [measure::crossing $times $phase [expr {$vdd / 2.0}] fall $start]
        if {$edge eq ""} {
            break
        }
        lappend edges $edge
        set start [expr {$edge + 1e-6}]
    }
    return $edges
}

proc wake::trim_code {table at} {
    set times [measure::column $table time]
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set level [measure::value_at $times [measure::column $table v(trim$bit)] $at]
        set code [expr {2 * $code + ($level > 0.9 ? 1 : 0)}]
    }
    return $code
}

# Returns a flat list of figure names and values. Every failure of the run
# turns into failing figures rather than an error, except an unreadable table.
# Closed-loop offset, inp - inn, averaged over the 10 us before at.
proc wake::loop_offset {table at} {
    set times [measure::column $table time]
    set plus [measure::mean_between $times [measure::column $table v(x1.xanalog.xcore.inp)] [expr {$at - 10e-6}] $at]
    set minus [measure::mean_between $times [measure::column $table v(x1.xanalog.xcore.inn)] [expr {$at - 10e-6}] $at]
    return [expr {$plus - $minus}]
}

proc wake::figures {table temp_c vdd} {
    variable fail_time
    variable period
    variable vref_nominal
    variable vref_tc
    variable ccia_nominal
    variable int_nominal

    set times  [measure::column $table time]
    set half   [expr {$vdd / 2.0}]
    set t_end  [lindex $times end]
    set t_en   [measure::crossing $times [measure::column $table v(en)] $half rise]
    set t_done [measure::crossing $times [measure::column $table v(done)] $half rise]
    set t_ready [measure::crossing $times [measure::column $table v(x1.ready)] $half rise]
    set vptat  [measure::value_at $times [measure::column $table v(vptat)] $t_end]
    set alive  [measure::core_alive $vptat $temp_c]

    # The step probe forces codes 31 and 32 for four periods each from eight
    # periods after done. What the ADC sees is judged before it starts.
    set t_probe ""
    if {$t_done ne ""} {
        set t_probe [expr {$t_done + 8 * $period}]
        if {$t_probe + 8 * $period <= $t_end} {
            set vptat [measure::value_at $times [measure::column $table v(vptat)] [expr {$t_probe - 1e-6}]]
            set alive [measure::core_alive $vptat $temp_c]
        } else {
            set t_probe ""
        }
    }

    # V_REF as sampled at the end of each sampling phase
    set sample_times {}
    set samples {}
    set capp [measure::column $table v(capp)]
    set capn [measure::column $table v(capn)]
    foreach edge [sample_times $table $vdd] {
        if {$t_probe ne "" && $edge > $t_probe} {
            break
        }
        set at [expr {$edge - 50e-9}]
        lappend sample_times $at
        lappend samples [expr {[measure::value_at $times $capp $at] - [measure::value_at $times $capn $at]}]
    }

    # A fall of ready with en high restarts the calibration. Any such fall
    # fails the run, whatever the code it ends on.
    set ready_falls ""
    if {$t_en ne ""} {
        set ready_falls [measure::count_crossings $times [measure::column $table v(x1.ready)] $half fall $t_en]
    }

    set result [list vptat_mv [expr {1e3 * $vptat}]]
    if {$ready_falls ne ""} {
        lappend result ready_falls $ready_falls
    }
    if {!$alive || $t_en eq "" || $t_done eq "" || [llength $samples] < 4 || $ready_falls != 0} {
        lappend result ready_us $fail_time function_error_pct 100 idd_ua $fail_time \
            offset_before_uv $fail_time offset_after_uv $fail_time
        return $result
    }

    # time to done, and to V_REF within 0.1 % of final
    set vref_final [lindex $samples end]
    set t_settled [measure::settled_from $sample_times $samples 0.001]
    set t_ready_all [expr {max($t_done, $t_settled)}]
    lappend result ready_us [expr {1e6 * ($t_ready_all - $t_en)}]
    lappend result done_us [expr {1e6 * ($t_done - $t_en)}]
    if {$t_ready ne ""} {
        lappend result core_ready_us [expr {1e6 * ($t_ready - $t_en)}]
    }

    # window after done for currents and the residual offset
    set from [expr {$t_done + 20e-6}]
    set to   [expr {min($t_done + 220e-6, $t_end)}]
    set window_ok [expr {$to - $from >= 100e-6}]
    if {$window_ok} {
        set idd  [expr {-[measure::mean_between $times [measure::column $table i(vsupply)] $from $to]}]
        set ccia [measure::mean_between $times [measure::column $table i(vccia)] $from $to]
        set int  [measure::mean_between $times [measure::column $table i(vint)] $from $to]
        set plus [measure::mean_between $times [measure::column $table v(x1.xanalog.xcore.inp)] $from $to]
        set minus [measure::mean_between $times [measure::column $table v(x1.xanalog.xcore.inn)] $from $to]
        lappend result idd_ua [expr {1e6 * ($idd - $ccia - $int)}]
        lappend result ccia_na [expr {1e9 * $ccia}] int_na [expr {1e9 * $int}]
        lappend result offset_after_uv [expr {1e6 * abs($plus - $minus)}]
        set residue [expr {$plus - $minus}]
    } else {
        lappend result idd_ua $fail_time offset_after_uv $fail_time
        set ccia 0.0
        set int 0.0
    }

    # closed-loop input offset at the end of SETTLE, one period before the
    # first TEST opens the loop
    set t_open [measure::crossing $times [measure::column $table v(x1.loop_en)] $half fall $t_en]
    if {$t_open ne ""} {
        set at [expr {$t_open - $period - 0.5e-6}]
        set plus [measure::value_at $times [measure::column $table v(x1.xanalog.xcore.inp)] $at]
        set minus [measure::value_at $times [measure::column $table v(x1.xanalog.xcore.inn)] $at]
        lappend result offset_before_uv [expr {1e6 * abs($plus - $minus)}]
    } else {
        lappend result offset_before_uv $fail_time
    }

    # function: V_REF at the 0.30 %/C code, bias currents within 30 % of PTAT
    set scale [expr {($temp_c + 273.15) / 300.15}]
    set ccia_ok [expr {abs($ccia / ($ccia_nominal * $scale) - 1.0) <= 0.30}]
    set int_ok  [expr {abs($int / ($int_nominal * $scale) - 1.0) <= 0.30}]
    set vref_target [expr {$vref_nominal * (1.0 + $vref_tc * ($temp_c - 27.0))}]
    if {$window_ok && $ccia_ok && $int_ok} {
        set error_pct [expr {100.0 * abs($vref_final / $vref_target - 1.0)}]
    } else {
        set error_pct 100
    }
    lappend result function_error_pct $error_pct
    lappend result vref_mv [expr {1e3 * $vref_final}]
    lappend result trim_code [trim_code $table [expr {$t_probe ne "" ? $t_probe - 1e-6 : $t_end}]]

    # Closed-loop step from code 31 to 32, and the residue in the mean step
    # between the found code and the nearer of 31 and 32 (the 31 to 32 step
    # itself when the code is one of them).
    if {$t_probe ne "" && $window_ok} {
        set code [trim_code $table [expr {$t_probe - 1e-6}]]
        set low [loop_offset $table [expr {$t_probe + 4 * $period - 1e-6}]]
        set high [loop_offset $table [expr {$t_probe + 8 * $period - 1e-6}]]
        set step [expr {$low - $high}]
        if {$code < 31} {
            set lsb [expr {($residue - $low) / (31 - $code)}]
        } elseif {$code > 32} {
            set lsb [expr {($high - $residue) / ($code - 32)}]
        } else {
            set lsb $step
        }
        lappend result step_31_32_uv [expr {1e6 * $step}] residue_uv [expr {1e6 * $residue}]
        lappend result lsb_uv [expr {1e6 * $lsb}]
        lappend result residue_lsb [expr {abs($lsb) > 1e-7 ? $residue / $lsb : $fail_time}]
    }
    return $result
}
