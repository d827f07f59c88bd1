# -----------------------------------------------------------------------------
# test_figures.tcl    known-answer tests of the bench figures
# -----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib startup_figures.tcl]
source [file join $root benches lib ratio_figures.tcl]
source [file join $root benches lib wake_figures.tcl]

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# -----------------------------------------------------------------------------
# Start-up entry time
# -----------------------------------------------------------------------------

set times  {0 10 20 30 40 50 60 70 80}
set rising {0 50 90 98.5 99.5 100.5 99.2 100 100}

test entry-rising {enters the 1 % band after the sample at 30} {
    startup::entry_time $times $rising 100.0 0.01 0 80
} 40
test entry-reference {time counts from the reference} {
    startup::entry_time $times $rising 100.0 0.01 10 80
} 30
test entry-tolerance {a 2 % band is entered at 30} {
    startup::entry_time $times $rising 100.0 0.02 0 80
} 30
test entry-leaves {a value leaving the band later moves the entry} {
    startup::entry_time $times {0 50 99.5 100 100 97 100 100 100} 100.0 0.01 0 80
} 60
test entry-never {a value still out of band at the stop never settles} {
    startup::entry_time $times {0 50 90 95 96 97 97 98 98} 100.0 0.01 0 80
} {}

test startup-worst-last {the worst case is taken whatever its order} {
    set runs [dict create \
        step    {start 5e-5 order_ok 1 code 31} \
        ramp10u {start 9e-5 order_ok 1 code 32}]
    dict get [startup::figures $runs] start_us
} 90.0
test startup-worst-first {the worst case is taken whatever its order} {
    set runs [dict create \
        step    {start 9e-5 order_ok 1 code 31} \
        ramp10u {start 5e-5 order_ok 1 code 30}]
    dict get [startup::figures $runs] start_us
} 90.0
test startup-code-off {a code 2 LSB from the step case fails} {
    set runs [dict create \
        step    {start 5e-5 order_ok 1 code 31} \
        ramp10u {start 5e-5 order_ok 1 code 33}]
    dict get [startup::figures $runs] start_us
} 1000000.0
test startup-order {done before ready fails} {
    set runs [dict create step {start 5e-5 order_ok 0 code 31}]
    dict get [startup::figures $runs] start_us
} 1000000.0
test startup-dead {a dead core fails} {
    set runs [dict create step {start {} order_ok 1 code 31}]
    dict get [startup::figures $runs] start_us
} 1000000.0

# -----------------------------------------------------------------------------
# V_PTAT ratio
# -----------------------------------------------------------------------------

proc ideal_readings {scale_85} {
    set readings {}
    foreach temp_c {-40 27 85} {
        set vptat [expr {0.1076 * ($temp_c + 273.15) / 300.15}]
        if {$temp_c == 85} {
            set vptat [expr {$vptat * $scale_85}]
        }
        lappend readings $temp_c [dict create vptat $vptat code 32]
    }
    return $readings
}

test ratio-ideal {an exactly PTAT vptat has no error} {
    near [ratio::error_pct [ideal_readings 1.0]] 0.0 1e-9
} 1
test ratio-high {0.2 % high at 85 C reads 0.2 %} {
    near [ratio::error_pct [ideal_readings 1.002]] 0.2 1e-6
} 1
test ratio-low {0.2 % low at 85 C reads 0.2 % in magnitude} {
    near [ratio::error_pct [ideal_readings 0.998]] 0.2 1e-6
} 1
test ratio-flat {a flat vptat is far off} {
    set readings [dict create -40 {vptat 0.1076 code 32} 27 {vptat 0.1076 code 32} 85 {vptat 0.1076 code 32}]
    near [ratio::error_pct $readings] [expr {100.0 * (300.15 / 233.15 - 1.0)}] 1e-6
} 1
test ratio-worse-held {error_pct takes the held case when it is worse} {
    set figures [ratio::figures [ideal_readings 1.001] [ideal_readings 1.003]]
    list [near [dict get $figures error_pct] 0.3] [near [dict get $figures error_recal_pct] 0.1]
} {1 1}
test ratio-worse-recal {and the recalibrated case when that is worse} {
    set figures [ratio::figures [ideal_readings 0.997] [ideal_readings 1.001]]
    list [near [dict get $figures error_pct] 0.3] [near [dict get $figures error_held_pct] 0.1]
} {1 1}
test ratio-missing {a missing reading fails at 100 %} {
    set readings [dict create 27 {vptat 0.1076 code 32} 85 {vptat {} code -1}]
    ratio::error_pct $readings
} 100

# A record to 1 ms at 1 us with done at done_at (none when empty), vptat at
# low until done_at + step_after and at high after, and the trim at code 41.
# late_levels, when given, are the trim bits (5 to 0) from that step on, as
# with a code held after done.
proc synthetic_ratio_run {done_at low high {last 1000} {step_after 50e-6} {late_levels ""}} {
    set names {time v(done) v(vptat) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)}
    foreach name $names {
        set column($name) {}
    }
    set early_levels {1 0 1 0 0 1}
    if {$late_levels eq ""} {
        set late_levels $early_levels
    }
    for {set step 0} {$step <= $last} {incr step} {
        set t [expr {$step * 1e-6}]
        set late [expr {$done_at ne "" && $t >= $done_at + $step_after}]
        lappend column(time) $t
        lappend column(v(done)) [expr {$done_at ne "" && $t >= $done_at ? 1.8 : 0.0}]
        lappend column(v(vptat)) [expr {$late ? $high : $low}]
        foreach bit {5 4 3 2 1 0} early $early_levels later $late_levels {
            lappend column(v(trim$bit)) [expr {1.8 * ($late ? $later : $early)}]
        }
    }
    set table {}
    foreach name $names {
        dict set table $name $column($name)
    }
    return $table
}

test ratio-reading {vptat is read 30 us after done, before a later step} {
    set reading [ratio::reading [synthetic_ratio_run 800e-6 0.1085 0.2170] 1.8 27]
    list [near [dict get $reading vptat] 0.1085 1e-9] [dict get $reading code]
} {1 41}
test ratio-reading-short {a record that ends before the reading has none} {
    dict get [ratio::reading [synthetic_ratio_run 800e-6 0.1085 0.1085 820] 1.8 27] code
} -1
test ratio-reading-no-done {a run whose done never rises has no reading} {
    dict get [ratio::reading [synthetic_ratio_run "" 0.1085 0.1085] 1.8 27] vptat
} {}
test ratio-reading-dead {a dead core has no reading} {
    dict get [ratio::reading [synthetic_ratio_run 800e-6 0.002 0.002] 1.8 27] code
} -1

# A record at 1 us whose code steps from 41 to 22 and vptat from found to held
# 61 us after done, as with a code held after done.
proc synthetic_held_run {done_at found held {last 1000}} {
    return [synthetic_ratio_run $done_at $found $held $last 61e-6 {0 1 0 1 1 0}]
}

test ratio-reading-found {the default delay reads the found code, before the held one} {
    set reading [ratio::reading [synthetic_held_run 700e-6 0.1085 0.1095] 1.8 27]
    list [near [dict get $reading vptat] 0.1085 1e-9] [dict get $reading code]
} {1 41}
test ratio-reading-held {a longer delay reads the held code and its vptat alone} {
    set reading [ratio::reading [synthetic_held_run 700e-6 0.1085 0.1095] 1.8 27 153e-6]
    list [near [dict get $reading vptat] 0.1095 1e-9] [dict get $reading code]
} {1 22}
test ratio-reading-held-short {a record that ends before the held reading has none} {
    dict get [ratio::reading [synthetic_held_run 700e-6 0.1085 0.1095 850] 1.8 27 153e-6] code
} -1

# -----------------------------------------------------------------------------
# Wake-up figures from a synthetic record
# -----------------------------------------------------------------------------

# A record of 1.2 ms at 1 us: en at 10 us, ready at 60 us, the loop opens at
# 300 us, done at 800 us; V_REF steps from 100 to 112 mV at 500 us; sampling
# phase falls every 30 us; supply 2.5 uA with 0.4 and 0.2 uA delivered.
# ready drops for 5 us at each time in glitches. With probe set, the record
# runs to 1.6 ms and the step probe holds inp - inn at 40 uV for four periods
# from eight periods after done, then at -5 uV, while V_REF moves by 10 mV.
# probe 1 ends on code 35 at -95 uV, probe 2 on code 27 at +170 uV.
proc synthetic_wake {vptat {done_at 800e-6} {glitches {}} {probe 0}} {
    set period 30.517578e-6
    set probe_from [expr {$done_at + 8 * $period}]
    set probe_mid [expr {$done_at + 12 * $period}]
    set probe_to [expr {$done_at + 16 * $period}]
    set last [expr {$probe ? 1600 : 1200}]
    set names {time v(en) v(done) v(x1.ready) v(x1.loop_en) v(phs) v(capp) v(capn)
        v(vptat) i(vsupply) i(vccia) i(vint) v(x1.xanalog.xcore.inp) v(x1.xanalog.xcore.inn)
        v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)}
    foreach name $names {
        set column($name) {}
    }
    for {set step 0} {$step <= $last} {incr step} {
        set t [expr {$step * 1e-6}]
        set probing [expr {$probe && $t >= $probe_from && $t < $probe_to}]
        lappend column(time) $t
        lappend column(v(en)) [expr {$t >= 10e-6 ? 1.8 : 0.0}]
        lappend column(v(done)) [expr {$t >= $done_at ? 1.8 : 0.0}]
        set ready [expr {$t >= 60e-6 ? 1.8 : 0.0}]
        foreach glitch $glitches {
            if {$t >= $glitch && $t < $glitch + 5e-6} {
                set ready 0.0
            }
        }
        lappend column(v(x1.ready)) $ready
        lappend column(v(x1.loop_en)) [expr {$t >= 300e-6 && $t < 310e-6 ? 0.0 : 1.8}]
        lappend column(v(phs)) [expr {($step % 30) < 15 ? 1.8 : 0.0}]
        lappend column(v(capp)) [expr {$probing ? 0.156 : ($t >= 500e-6 ? 0.146 : 0.134)}]
        lappend column(v(capn)) 0.034
        lappend column(v(vptat)) $vptat
        lappend column(i(vsupply)) -2.5e-6
        lappend column(i(vccia)) 0.4e-6
        lappend column(i(vint)) 0.2e-6
        if {$probing} {
            set plus [expr {$t < $probe_mid ? 1.00004 : 0.999995}]
        } else {
            set plus [expr {$t < 400e-6 ? 1.0003 : ($probe == 1 ? 0.999905 : ($probe == 2 ? 1.00017 : 1.00001))}]
        }
        lappend column(v(x1.xanalog.xcore.inp)) $plus
        lappend column(v(x1.xanalog.xcore.inn)) 1.0
        set levels [expr {$probe == 1 ? {1 0 0 0 1 1} : ($probe == 2 ? {0 1 1 0 1 1} : {1 0 1 0 0 1})}]
        foreach bit {5 4 3 2 1 0} level $levels {
            lappend column(v(trim$bit)) [expr {1.8 * $level}]
        }
    }
    set table [dict create]
    foreach name $names {
        dict set table $name $column($name)
    }
    return $table
}

set wake_alive [wake::figures [synthetic_wake [measure::vptat_expected 27]] 27 1.8]

test wake-ready {ready_us counts from en to done} {
    near [dict get $wake_alive ready_us] 790.0 1e-3
} 1
test wake-idd {idd_ua excludes the delivered currents} {
    near [dict get $wake_alive idd_ua] 1.9 1e-6
} 1
test wake-vref {V_REF is the last sample, 112 mV} {
    near [dict get $wake_alive vref_mv] 112.0 1e-6
} 1
test wake-function {112 mV at 27 C is no function error} {
    near [dict get $wake_alive function_error_pct] 0.0 1e-6
} 1
test wake-offsets {offsets before and after, in uV} {
    list [expr {round([dict get $wake_alive offset_before_uv])}] \
         [expr {round([dict get $wake_alive offset_after_uv])}]
} {300 10}
test wake-code {the code is read MSB first} {
    dict get $wake_alive trim_code
} 41
test wake-late-settle {V_REF settling after done sets ready_us} {
    set figures [wake::figures [synthetic_wake [measure::vptat_expected 27] 400e-6] 27 1.8]
    expr {round([dict get $figures ready_us])}
} 514
test wake-no-falls {a clean wake-up has no fall of ready} {
    dict get $wake_alive ready_falls
} 0
test wake-one-fall {one fall of ready during the search fails the run} {
    set figures [wake::figures [synthetic_wake [measure::vptat_expected 27] 800e-6 {450e-6}] 27 1.8]
    list [dict get $figures ready_falls] [expr {[dict get $figures ready_us] == 1e6}] \
        [dict get $figures function_error_pct]
} {1 1 100}
test wake-two-falls {two falls are counted as two} {
    set figures [wake::figures [synthetic_wake [measure::vptat_expected 27] 800e-6 {200e-6 900e-6}] 27 1.8]
    dict get $figures ready_falls
} 2
set wake_probe [wake::figures [synthetic_wake [measure::vptat_expected 27] 800e-6 {} 1] 27 1.8]
test wake-probe-step {the 31 to 32 step is 45 uV, low minus high} {
    near [dict get $wake_probe step_31_32_uv] 45.0 1e-6
} 1
test wake-probe-residue {code 35 at -95 uV against -5 uV at 32 is a 30 uV step, -3.17 steps} {
    list [near [dict get $wake_probe residue_uv] -95.0 1e-6] [near [dict get $wake_probe lsb_uv] 30.0 1e-6] \
        [near [dict get $wake_probe residue_lsb] [expr {-95.0 / 30.0}] 1e-6]
} {1 1 1}
test wake-probe-vref {V_REF and the code are read before the probe} {
    list [near [dict get $wake_probe vref_mv] 112.0 1e-6] [dict get $wake_probe trim_code] \
        [near [dict get $wake_probe ready_us] 790.0 1e-3]
} {1 35 1}
test wake-probe-low-code {code 27 at +170 uV against +40 uV at 31 is a 32.5 uV step} {
    set figures [wake::figures [synthetic_wake [measure::vptat_expected 27] 800e-6 {} 2] 27 1.8]
    list [dict get $figures trim_code] [near [dict get $figures lsb_uv] 32.5 1e-6] \
        [near [dict get $figures residue_lsb] [expr {170.0 / 32.5}] 1e-6]
} {27 1 1}
test wake-no-probe {a record too short for the probe prints no step} {
    dict exists $wake_alive step_31_32_uv
} 0
test wake-dead {a dead core fails every figure} {
    set figures [wake::figures [synthetic_wake 0.0] 27 1.8]
    list [expr {[dict get $figures ready_us] == 1e6}] [dict get $figures function_error_pct]
} {1 100}

# -----------------------------------------------------------------------------
# Start-up case from a record
# -----------------------------------------------------------------------------

# vptat rises linearly from 0 at 20 us to its settled value at 70 us; the loop
# opens at t_open; en rises at 10 us; ready rises at 60 us; the supply ramps
# from 0 to 1.8 V over the first 100 us. A dip of 5 % can be put at one time.
proc synthetic_start {t_open {dip_at -1}} {
    set settled [measure::vptat_expected 27]
    set names {time v(en) v(done) v(x1.ready) v(x1.loop_en) v(vptat) v(vdd)
        v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)}
    foreach name $names {
        set column($name) {}
    }
    for {set step 0} {$step <= 1000} {incr step} {
        set t [expr {$step * 1e-6}]
        lappend column(time) $t
        lappend column(v(en)) [expr {$t >= 10e-6 ? 1.8 : 0.0}]
        lappend column(v(x1.ready)) [expr {$t >= 60e-6 ? 1.8 : 0.0}]
        lappend column(v(x1.loop_en)) [expr {$t >= $t_open && $t < $t_open + 10e-6 ? 0.0 : 1.8}]
        lappend column(v(done)) [expr {$t >= 900e-6 ? 1.8 : 0.0}]
        set ramp [expr {min(1.0, max(0.0, ($t - 20e-6) / 50e-6))}]
        set dip [expr {abs($t - $dip_at) < 1e-9 ? 0.95 : 1.0}]
        lappend column(v(vptat)) [expr {$settled * $ramp * $dip}]
        lappend column(v(vdd)) [expr {1.8 * min(1.0, $t / 100e-6)}]
        foreach bit {5 4 3 2 1 0} level {0 1 1 1 1 1} {
            lappend column(v(trim$bit)) [expr {1.8 * $level}]
        }
    }
    set table [dict create]
    foreach name $names {
        dict set table $name $column($name)
    }
    return $table
}

test start-case {1 % band entered at 70 us, about 60 us after en} {
    set case [startup::case_figures [synthetic_start 300e-6] 27 1.8 en]
    list [expr {abs(1e6 * [dict get $case start] - 60.0) <= 1.0}] [dict get $case order_ok] [dict get $case code]
} {1 1 31}
test start-ready-vdd {the supply is read where ready rises, not where done does} {
    # ready steps between samples 1 us apart at about 60 us, where the
    # supply is 1.08 V; done, at 900 us, would read 1.8 V
    set case [startup::case_figures [synthetic_start 300e-6] 27 1.8 en]
    set vdd [dict get $case ready_vdd]
    expr {$vdd > 1.06 && $vdd < 1.10}
} 1
test start-ready-vdd-none {a record in which ready never rises has no supply} {
    set table [synthetic_start 300e-6]
    dict set table v(x1.ready) [lrepeat 1001 0.0]
    dict get [startup::case_figures $table 27 1.8 en] ready_vdd
} {}
test start-ready-vdd-missing {a record without the supply fails} {
    set table [synthetic_start 300e-6]
    dict unset table v(vdd)
    catch {startup::case_figures $table 27 1.8 en}
} 1
test start-case-reference {a later reference shortens the start time} {
    set case [startup::case_figures [synthetic_start 300e-6] 27 1.8 40e-6]
    expr {round(1e6 * [dict get $case start])}
} 30
test start-edge-dip {a dip on the TEST entry edge, 0.5 us before the loop opens, is ignored} {
    set case [startup::case_figures [synthetic_start 300e-6 299e-6] 27 1.8 en]
    expr {abs(1e6 * [dict get $case start] - 60.0) <= 1.0}
} 1
test start-late-dip {a dip 10 us before the loop opens restarts the entry} {
    set case [startup::case_figures [synthetic_start 300e-6 290e-6] 27 1.8 en]
    expr {round(1e6 * [dict get $case start])}
} 281
test start-open-before-reference {a loop that opened before the ramp ended started at zero} {
    set case [startup::case_figures [synthetic_start 300e-6] 27 1.8 500e-6]
    dict get $case start
} 0.0

cleanupTests
