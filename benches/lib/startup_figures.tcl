# -----------------------------------------------------------------------------
# startup_figures.tcl    start-up time, ready order and code per case
# -----------------------------------------------------------------------------

namespace eval startup {
    variable fail_time 1e6
    variable guard     1e-6
}

proc startup::trim_code {times table at} {
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set level [measure::value_at $times [measure::column $table v(trim$bit)] $at]
        set code [expr {2 * $code + ($level > 0.9 ? 1 : 0)}]
    }
    return $code
}

# Runs each case (name, .param overrides, stop time, reference time or "en")
# of the whole macro and returns a dict of name -> case figures. after_done,
# when given, ends each run that long after done rises.
proc startup::run_cases {folder prefix cases temp_c vdd {after_done ""}} {
    set runs {}
    foreach {name params stop reference} $cases {
        set table [measure::read_table [macro::run $folder $prefix$name $params $stop "" "" $after_done]]
        lappend runs $name [case_figures $table $temp_c $vdd $reference]
    }
    return $runs
}

# One case: a dict with start (seconds from the reference to vptat within 1 %
# of its settled value, or "" for a dead core), order_ok, code, and
# ready_vdd (the supply when ready rose). The
# settled value is taken over 5 us that end 1 us before the first TEST opens
# the loop, because from then on the SAR's trial codes move the core current
# on purpose. The guard keeps the switching edge of the TEST entry, which
# dips vptat by a few percent for a fraction of a microsecond, out of the
# window.
proc startup::case_figures {table temp_c vdd reference} {
    variable guard
    set times [measure::column $table time]
    set half  [expr {$vdd / 2.0}]
    set t_end [lindex $times end]
    if {$reference eq "en"} {
        set reference [measure::crossing $times [measure::column $table v(en)] $half rise]
    }

    set vptat   [measure::column $table v(vptat)]
    set t_done  [measure::crossing $times [measure::column $table v(done)] $half rise]
    set t_ready [measure::crossing $times [measure::column $table v(x1.ready)] $half rise]
    set t_open ""
    if {$t_ready ne ""} {
        set t_open [measure::crossing $times [measure::column $table v(x1.loop_en)] $half fall $t_ready]
    }

    # When the loop opened before the supply finished its ramp, the core was
    # already regulating at the reference, so its start-up time is zero.
    set start ""
    if {$t_open ne ""} {
        set t_stop [expr {$t_open - $guard}]
    }
    if {$reference ne "" && $t_open ne "" && $t_stop - 5e-6 > [lindex $times 0]} {
        set settled [measure::mean_between $times $vptat [expr {$t_stop - 5e-6}] $t_stop]
        if {[measure::core_alive $settled $temp_c]} {
            if {$t_stop - 5e-6 > $reference} {
                set start [startup::entry_time $times $vptat $settled 0.01 $reference $t_stop]
            } else {
                set start 0.0
            }
        }
    }
    set order_ok [expr {$t_done ne "" && $t_ready ne "" && $t_ready < $t_done}]
    set code [expr {$t_done eq "" ? -1 : [trim_code $times $table $t_end]}]
    # The supply at which ready rose, "" when it never rose.
    set ready_vdd ""
    if {$t_ready ne ""} {
        set ready_vdd [measure::value_at $times [measure::column $table v(vdd)] $t_ready]
    }
    return [dict create start $start order_ok $order_ok code $code ready_vdd $ready_vdd]
}

# Time from reference to the first sample from which values stay within
# tolerance (relative) of target up to stop; "" when they never settle.
proc startup::entry_time {times values target tolerance reference stop} {
    set band [expr {abs($target) * $tolerance}]
    set entry ""
    foreach time $times value $values {
        if {$time < $reference} {
            continue
        }
        if {$time > $stop} {
            break
        }
        if {abs($value - $target) > $band} {
            set entry ""
        } elseif {$entry eq ""} {
            set entry $time
        }
    }
    if {$entry eq ""} {
        return ""
    }
    return [expr {$entry - $reference}]
}

# All cases: the worst start time, or the failing time when any core is dead,
# done rises before ready, or a code is more than 1 LSB from the step case.
proc startup::figures {runs} {
    variable fail_time
    set reference_code [dict get [dict get $runs step] code]
    set worst 0.0
    set failed 0
    set result {}
    dict for {name case} $runs {
        set start [dict get $case start]
        set code [dict get $case code]
        if {$start eq "" || ![dict get $case order_ok] || $code < 0
                || abs($code - $reference_code) > 1} {
            set failed 1
        }
        if {$start ne ""} {
            lappend result start_${name}_us [expr {1e6 * $start}]
            set worst [expr {max($worst, $start)}]
        }
        lappend result code_$name $code
    }
    lappend result start_us [expr {$failed ? $fail_time : 1e6 * $worst}]
    return $result
}
