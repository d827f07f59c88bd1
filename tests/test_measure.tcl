# -----------------------------------------------------------------------------
# test_measure.tcl    known-answer tests of the waveform measurements
# -----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

set ramp_t {0 1 2 3 4 5 6 7 8 9 10}
set ramp_v {0 1 2 3 4 5 6 7 8 9 10}
set fall_v {10 9 8 7 6 5 4 3 2 1 0}

# crossings
test crossing-rise {a rising ramp crosses 2.5 at 2.5} {
    near [measure::crossing $ramp_t $ramp_v 2.5 rise] 2.5
} 1
test crossing-no-fall {a rising ramp has no falling crossing} {
    measure::crossing $ramp_t $ramp_v 2.5 fall
} {}
test crossing-fall {a falling ramp crosses 2.5 at 7.5} {
    near [measure::crossing $ramp_t $fall_v 2.5 fall] 7.5
} 1
test crossing-start {a crossing before the start is not found} {
    measure::crossing $ramp_t $ramp_v 2.5 rise 3
} {}
test crossing-bad-direction {an unknown direction is an error} {
    catch {measure::crossing $ramp_t $ramp_v 2.5 up}
} 1

test count-three {a square wave of three periods falls three times} {
    measure::count_crossings {0 1 2 3 4 5 6 7 8 9 10 11} {0 1 1 0 1 1 0 1 1 0 1 1} 0.5 fall
} 3
test count-rises {and rises four times} {
    measure::count_crossings {0 1 2 3 4 5 6 7 8 9 10 11} {0 1 1 0 1 1 0 1 1 0 1 1} 0.5 rise
} 4
test count-start {falls before the start are not counted} {
    measure::count_crossings {0 1 2 3 4 5 6 7 8 9 10 11} {0 1 1 0 1 1 0 1 1 0 1 1} 0.5 fall 4
} 2
test count-none {a steady signal has no crossing} {
    measure::count_crossings {0 1 2 3} {1 1 1 1} 0.5 fall
} 0
test count-bad-direction {an unknown direction is an error} {
    catch {measure::count_crossings {0 1 2} {0 1 0} 0.5 both}
} 1

# samples and averages
test value-at {interpolates between points} {
    near [measure::value_at $ramp_t $fall_v 2.25] 7.75
} 1
test value-at-outside {a time outside the record is an error} {
    catch {measure::value_at $ramp_t $ramp_v 11}
} 1
test mean-ramp {the mean of a ramp over 0..10 is 5} {
    near [measure::mean_between $ramp_t $ramp_v 0 10] 5.0
} 1
test mean-part {the mean of a ramp over 2..4.5 is 3.25} {
    near [measure::mean_between $ramp_t $ramp_v 2 4.5] 3.25
} 1
test mean-empty {an empty window is an error} {
    catch {measure::mean_between $ramp_t $ramp_v 4 4}
} 1

# settling
test settled {settles at the third sample within 0.1 %} {
    measure::settled_from {1 2 3 4 5} {1.0 1.05 0.9995 1.0008 1.0} 0.001
} 3
test settled-never-out {all samples in band settle at the first} {
    measure::settled_from {1 2 3} {1.0 1.0 1.0} 0.001
} 1
test settled-empty {no samples is an error} {
    catch {measure::settled_from {} {} 0.001}
} 1

# worst case, in both orders
test worst-first {the worst magnitude stands first} {
    measure::worst_abs {-3 1 2}
} {3.0 0}
test worst-last {the worst magnitude stands last} {
    measure::worst_abs {2 1 -3}
} {3.0 2}
test worst-empty {no values is an error} {
    catch {measure::worst_abs {}}
} 1

# core sanity
test vptat-27 {2 (kT/q) ln 8 at 27 C is 107.6 mV} {
    near [measure::vptat_expected 27] 0.107583 1e-4
} 1
test alive-nominal {the expected vptat is alive} {
    measure::core_alive [measure::vptat_expected 85] 85
} 1
test alive-dead {a dead core is not alive} {
    measure::core_alive 0.0 27
} 0
test alive-high {35 % high is not alive} {
    measure::core_alive [expr {1.35 * [measure::vptat_expected 27]}] 27
} 0
test alive-double {a doubled vptat is not alive} {
    measure::core_alive [expr {2.0 * [measure::vptat_expected -40]}] -40
} 0

# table input
set scratch [makeDirectory measure_scratch]
proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
test table-good {reads columns by name} {
    set path [write_file good.dat " time v(a)\n 0 1.5\n 1e-6 -2e-3\n"]
    set table [measure::read_table $path]
    list [measure::column $table time] [measure::column $table v(a)]
} {{0.0 1e-6} {1.5 -0.002}}
test table-missing {a missing file is an error} {
    catch {measure::read_table [file join $scratch none.dat]}
} 1
test table-garbled {a garbled number is an error} {
    set path [write_file garbled.dat " time v(a)\n 0 1.5\n 1e-6 nan\n"]
    catch {measure::read_table $path}
} 1
test table-short-row {a short row is an error} {
    set path [write_file short.dat " time v(a)\n 0 1.5\n 1e-6\n"]
    catch {measure::read_table $path}
} 1
test table-no-column {asking for an absent column is an error} {
    set path [write_file good2.dat " time v(a)\n 0 1.5\n 1e-6 2\n"]
    catch {measure::column [measure::read_table $path] v(b)}
} 1
removeDirectory measure_scratch

cleanupTests
