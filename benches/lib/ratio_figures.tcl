# -----------------------------------------------------------------------------
# ratio_figures.tcl    V_PTAT ratio against absolute temperature
# -----------------------------------------------------------------------------

namespace eval ratio {
    variable read_delay 30e-6
}

# vptat averaged over the 10 us before done + 30 us (or done + delay), with
# the trim code at that time. The loop has settled through the four FINAL
# cycles before done rises. vptat is "" when done never rose or the record
# ends too early.
proc ratio::reading {table vdd temp_c {delay ""}} {
    variable read_delay
    if {$delay eq ""} {
        set delay $read_delay
    }
    set times [measure::column $table time]
    set t_done [measure::crossing $times [measure::column $table v(done)] [expr {$vdd / 2.0}] rise]
    if {$t_done eq "" || $t_done + $delay > [lindex $times end]} {
        return [dict create vptat "" code -1]
    }
    set at [expr {$t_done + $delay}]
    set vptat [measure::mean_between $times [measure::column $table v(vptat)] [expr {$at - 10e-6}] $at]
    if {![measure::core_alive $vptat $temp_c]} {
        return [dict create vptat "" code -1]
    }
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set level [measure::value_at $times [measure::column $table v(trim$bit)] $at]
        set code [expr {2 * $code + ($level > $vdd / 2.0 ? 1 : 0)}]
    }
    return [dict create vptat $vptat code $code]
}

# Worst |V(T)/V(27) / (T/300.15 K) - 1| in percent; 100 when a reading is
# missing.
proc ratio::error_pct {readings} {
    set reference [dict get [dict get $readings 27] vptat]
    if {$reference eq ""} {
        return 100
    }
    set errors {}
    dict for {temp_c reading} $readings {
        set vptat [dict get $reading vptat]
        if {$vptat eq ""} {
            return 100
        }
        set ideal [expr {($temp_c + 273.15) / 300.15}]
        lappend errors [expr {100.0 * ($vptat / $reference / $ideal - 1.0)}]
    }
    return [lindex [measure::worst_abs $errors] 0]
}

# error_pct is the worse of a recalibration at every temperature and the
# 27 C code held over the range.
proc ratio::figures {recalibrated held} {
    set recal [error_pct $recalibrated]
    set hold [error_pct $held]
    set result [list error_pct [expr {max($recal, $hold)}] error_recal_pct $recal error_held_pct $hold]
    dict for {temp_c reading} $recalibrated {
        lappend result code_[string map {- m} $temp_c] [dict get $reading code]
    }
    return $result
}
