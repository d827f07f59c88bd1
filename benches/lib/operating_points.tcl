# -----------------------------------------------------------------------------
# operating_points.tcl    trusted DC points of the whole analog
# -----------------------------------------------------------------------------

# This core has settled at false DC points 12 to 13 % low, inside the
# live-core window, and a DC sweep continued over temperature left the loop.
# An operating point solved from settled node values also converged to a
# false point with the kick on (fast_hot, -40 C, code 15). Each temperature
# therefore gets one transient from en rising: the loop settles at code 3,
# then every code is held in turn and read once V_REF has stopped moving.

namespace eval oppoint {
    variable settle_time  250e-6
    variable step_time    20e-6
    variable edge_time    50e-9
    variable check_time   5e-6

    variable offset_limit 1e-4
    variable vptat_limit  0.005
    variable kick_limit   0.1
    variable drift_limit  1e-4

    # figure of a point, and the saved vectors it is made of
    variable probes {
        vref  {v(vrefp) - v(vrefn)}
        vptat {v(vptat)}
        din   {v(xa.xcore.inp) - v(xa.xcore.inn)}
        det   {v(xa.xcore.det)}
        vct   {v(xa.vct)}
        ip    {@r.xa.xsum.rwire_p[i]}
        in    {@r.xa.xsum.rwire_n[i]}
        idiv  {@r.xa.xdtm.rwire[i]}
        idtm  {@m.xa.xdtm.xdtmost.msky130_fd_pr__pfet_01v8[id]}
    }
}

# Vectors of a probe, each with its sign
proc oppoint::terms {expression} {
    set terms {}
    set sign 1.0
    foreach token [regexp -all -inline {[-+]|v\([^)]*\)|@[^\s\[]+\[\w+\]} $expression] {
        switch -- $token {
            - { set sign -1.0 }
            + { set sign 1.0 }
            default {
                lappend terms $sign $token
                set sign 1.0
            }
        }
    }
    if {![llength $terms]} {
        error "oppoint: no vector in '$expression'"
    }
    return $terms
}

proc oppoint::vectors {} {
    variable probes
    set vectors {}
    dict for {key expression} $probes {
        foreach {sign vector} [terms $expression] {
            if {$vector ni $vectors} {
                lappend vectors $vector
            }
        }
    }
    return $vectors
}

# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------

# settled, the reading of the settled state; starts and reads, the edge and
# the reading of each code's step; stop
proc oppoint::schedule {codes} {
    variable settle_time
    variable step_time

    set starts {}
    set reads {}
    set index 0
    foreach code $codes {
        set start [expr {$settle_time + $index * $step_time}]
        lappend starts $start
        lappend reads [expr {$start + $step_time - 0.5e-6}]
        incr index
    }
    return [dict create settled [expr {$settle_time - 0.5e-6}] starts $starts reads $reads \
                stop [expr {$settle_time + [llength $codes] * $step_time}]]
}

# Corners of the pwl every microsecond over twice the check time before a
# reading. A step of 5 us across the code's edge left an error of 12 uV on
# V_REF, which decays only with the 1.2 us pole of R_P and the sampler, and
# the corners keep the steps short while it does.
proc oppoint::corners {read} {
    variable check_time
    set count [expr {int(round(2.0 * $check_time / 1e-6))}]
    set times {}
    for {set index $count} {$index >= 0} {incr index -1} {
        lappend times [expr {$read - $index * 1e-6}]
    }
    return $times
}

# The pwl of one code's level: high until the first step for code 3 alone,
# then high during its own step, with corners at each reading and at the
# check before it so that the simulator lands on them.
proc oppoint::code_pwl {line_code codes times} {
    variable edge_time
    variable check_time

    set level [expr {$line_code == 3}]
    set points [list 0 $level]
    foreach code $codes start [dict get $times starts] read [dict get $times reads] {
        set next [expr {$code == $line_code}]
        lappend points [format %.9g $start] $level [format %.9g [expr {$start + $edge_time}]] $next
        foreach time [corners $read] {
            lappend points [format %.9g $time] $next
        }
        set level $next
    }
    return $points
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

proc oppoint::run {folder name temp_c codes} {
    set times [schedule $codes]
    set netlist [macro::read_text [measure::env SIGNOFF_NETLIST]]
    set enable "venable en_ideal 0 pwl(0 0 1u 0 1.02u {vdd})\nben en_src 0 v = min(v(en_ideal), v(vdd))"
    set vectors [vectors]

    set deck "* $name\n[macro::static_circuit [macro::header_at $temp_c] $netlist $enable]"
    append deck ".save [join $vectors { }]\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    for {set code 0} {$code < 16} {incr code} {
        append deck "alter @vcode$code\[pwl\] = \[ [code_pwl $code $codes $times] \]\n"
    }
    append deck "tran 0.5u [format %.9g [dict get $times stop]] 0 5u\n"
    append deck "wrdata $name.dat [join $vectors { }]\n.endc\n.end\n"

    macro::spiceinit $folder
    file delete -force [file join $folder $name.dat]
    macro::simulate $folder $name $deck
    return [points [measure::read_table [file join $folder $name.dat]] $codes $times]
}

proc oppoint::probe {table key at} {
    variable probes
    set time [measure::column $table time]
    set value 0.0
    foreach {sign vector} [terms [dict get $probes $key]] {
        set value [expr {$value + $sign * [measure::value_at $time [measure::column $table $vector] $at]}]
    }
    return $value
}

# A dict: settled (vptat and det before the first step) and points (a dict
# a code of every probe at its reading, with drift, the larger relative move
# of V_REF or vptat over the check time before it).
proc oppoint::points {table codes times} {
    variable probes
    variable check_time

    set at [dict get $times settled]
    set settled [dict create vptat [probe $table vptat $at] det [probe $table det $at]]
    set result [dict create]
    foreach code $codes read [dict get $times reads] {
        set point [dict create]
        foreach key [dict keys $probes] {
            dict set point $key [probe $table $key $read]
        }
        set drift 0.0
        foreach key {vref vptat} {
            set before [probe $table $key [expr {$read - $check_time}]]
            set drift [expr {max($drift, abs([dict get $point $key] / $before - 1.0))}]
        }
        dict set point drift $drift
        dict set result $code $point
    }
    return [dict create settled $settled points $result]
}

# -----------------------------------------------------------------------------
# Trust
# -----------------------------------------------------------------------------

# Reasons why a point cannot be trusted, empty when it can: the amplifier's
# inputs apart, the start-up kick on, vptat off the settled state, or V_REF
# still moving.
proc oppoint::doubts {point settled vdd} {
    variable offset_limit
    variable vptat_limit
    variable kick_limit
    variable drift_limit

    set reasons {}
    set din [dict get $point din]
    if {abs($din) > $offset_limit} {
        lappend reasons [format "inputs %.3g mV apart" [expr {1e3 * $din}]]
    }
    if {[dict get $point det] > $kick_limit * $vdd} {
        lappend reasons [format "kick on (det %.3g V)" [dict get $point det]]
    }
    set off [expr {[dict get $point vptat] / [dict get $settled vptat] - 1.0}]
    if {abs($off) > $vptat_limit} {
        lappend reasons [format "vptat %.3g %% off the settled state" [expr {100.0 * $off}]]
    }
    if {[dict get $point drift] > $drift_limit} {
        lappend reasons [format "still moving by %.3g %%" [expr {100.0 * [dict get $point drift]}]]
    }
    return $reasons
}
