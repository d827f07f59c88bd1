# -----------------------------------------------------------------------------
# test_model.tcl    model fit and trusted operating points
# -----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib macro_run.tcl]
source [file join $root benches lib operating_points.tcl]
source [file join $root benches lib blocks.tcl]
source [file join $root model fit.tcl]

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance * max(1e-30, abs($b))}
}

set temps {-40 -10 27 55 85}

# -----------------------------------------------------------------------------
# Least squares
# -----------------------------------------------------------------------------

test lsq-line {a line through three points} {
    lassign [fit::least_squares {{3 1 0} {5 1 1} {7 1 2}}] a b
    expr {[near $a 3.0] && [near $b 2.0]}
} 1
test lsq-order {the same points in another order give the same line} {
    lassign [fit::least_squares {{7 1 2} {3 1 0} {5 1 1}}] a b
    expr {[near $a 3.0] && [near $b 2.0]}
} 1
test lsq-too-few {two points cannot fix three coefficients} {
    list [catch {fit::least_squares {{1 1 0 0} {2 1 1 1}}} message] $message
} {1 {fit: 2 points cannot fix 3 coefficients}}
test lsq-singular {equal columns do not fix the coefficients} {
    list [catch {fit::least_squares {{1 1 1} {2 2 2} {3 3 3}}} message] $message
} {1 {fit: the points do not fix the coefficients}}
test lsq-garbled {a value that is not a number fails} {
    list [catch {fit::least_squares {{1 1 0} {2 x 1} {3 1 2}}} message] $message
} {1 {fit: value 'x' is not a number}}
test lsq-width {a short point fails} {
    list [catch {fit::least_squares {{1 1 0} {2 1} {3 1 2}}} message] $message
} {1 {fit: a point has 2 values, expected 3}}

# -----------------------------------------------------------------------------
# Laws
# -----------------------------------------------------------------------------

proc core_data {ln_ratio xti_split v_offset} {
    set values {}
    foreach temp_c $::temps {
        set ut [fit::thermal_voltage $temp_c]
        lappend values [expr {2.0 * ($ut * ($ln_ratio + $xti_split * log(($temp_c + 273.15) / 300.15)) + $v_offset)}]
    }
    return $values
}

test core-recovers {the core's three terms come back from vptat} {
    set core [fit::core $temps [core_data 2.1 0.3 -40e-6]]
    expr {[near [dict get $core ln_ratio] 2.1] && [near [dict get $core xti_split] 0.3]
          && [near [dict get $core v_offset] -40e-6 1e-4] && [dict get $core residual_pct] < 1e-9}
} 1
test core-ideal {an ideal PTAT vptat of 2 ln 8 kT/q has no other term} {
    set core [fit::core $temps [lmap t $temps {measure::vptat_expected $t}]]
    expr {[near [dict get $core ln_ratio] [expr {log(8.0)}]] && abs([dict get $core xti_split]) < 1e-6
          && abs([dict get $core v_offset]) < 1e-9}
} 1
test core-residual {a bent point shows in the residual} {
    set values [core_data 2.1 0.0 0.0]
    lset values 2 [expr {[lindex $values 2] * 1.01}]
    expr {[dict get [fit::core $temps $values] residual_pct] > 0.2}
} 1
test core-short {two temperatures are too few} {
    catch {fit::core {-40 85} {0.08 0.13}}
} 1

test resistor-coefficients {tc1 and tc2 of a resistor come back} {
    set values [lmap t $temps {expr {1e6 * (1 - 1.5e-3 * ($t - 27) + 2e-6 * ($t - 27) ** 2)}}]
    set resistor [fit::resistor $temps $values]
    expr {[near [dict get $resistor r27] 1e6] && [near [dict get $resistor tc1] -1.5e-3]
          && [near [dict get $resistor tc2] 2e-6 1e-4]}
} 1
test resistor-sign {a rising resistor has a positive tc1} {
    set values [lmap t $temps {expr {20e-3 * (1 + 0.003 * ($t - 27))}}]
    set resistor [fit::resistor $temps $values]
    expr {[near [dict get $resistor tc1] 0.003] && abs([dict get $resistor tc2]) < 1e-12}
} 1

test copy-scale {a copy of half the core current is found as such} {
    set core [fit::core $temps [core_data 2.08 0.0 0.0]]
    set resistor [dict create tc1 -1e-3 tc2 0.0]
    set currents [lmap t $temps {expr {50e-9 * [fit::copy_shape $core $resistor $t]}}]
    set copy [fit::copy $temps $currents $core $resistor]
    expr {[near [dict get $copy i27] 50e-9] && [dict get $copy residual_pct] < 1e-9}
} 1
test copy-shape {a copy falls with the resistor as the temperature rises} {
    set core [fit::core $temps [core_data 2.08 0.0 0.0]]
    set plain [fit::copy_shape $core [dict create tc1 0.0 tc2 0.0] 85]
    set rising [fit::copy_shape $core [dict create tc1 1e-3 tc2 0.0] 85]
    expr {[near $rising [expr {$plain / 1.058}]]}
} 1

test slope-factor {V_CT 2 kT/q ln 1.2 apart gives a slope factor of 2} {
    set low  [lmap t $temps {expr {0.4}}]
    set high [lmap t $temps {expr {0.4 + 2.0 * [fit::thermal_voltage $t] * log(1.2)}}]
    lsort -unique [lmap value [fit::slope_factor $temps $low $high 1.2] {format %.9f $value}]
} 2.000000000
test slope-factor-swapped {swapped currents give a negative slope factor} {
    set low  [lmap t $temps {expr {0.4}}]
    set high [lmap t $temps {expr {0.4 + 2.0 * [fit::thermal_voltage $t] * log(1.2)}}]
    expr {[lindex [fit::slope_factor $temps $high $low 1.2] 0] < 0}
} 1

test dtmost-recovers {the DTMOST law comes back with a current that is not PTAT} {
    set law [dict create vct_g0 0.95 vct_27 0.384 vct_eta 0.25 n_dtm 1.8 i_dtm27 100e-9]
    set currents [lmap t $temps {expr {100e-9 * (1 + 0.004 * ($t - 27))}}]
    set values [lmap t $temps i $currents {fit::vct $law $t $i}]
    set dtmost [fit::dtmost $temps $values $currents 1.8 100e-9]
    expr {[near [dict get $dtmost vct_g0] 0.95] && [near [dict get $dtmost vct_27] 0.384]
          && [near [dict get $dtmost vct_eta] 0.25 1e-4]}
} 1
test dtmost-no-current {a dead DTMOST fails} {
    catch {fit::dtmost $temps {0.5 0.45 0.38 0.33 0.28} {1e-7 1e-7 0 1e-7 1e-7} 1.8 1e-7}
} 1

# -----------------------------------------------------------------------------
# Operating points
# -----------------------------------------------------------------------------

test terms-signs {a difference of two node voltages reads as two signed terms} {
    oppoint::terms {v(xa.xcore.inp) - v(xa.xcore.inn)}
} {1.0 v(xa.xcore.inp) -1.0 v(xa.xcore.inn)}
test terms-device {a device current is one term} {
    set terms [oppoint::terms {@m.xa.xdtm.xdtmost.msky130_fd_pr__pfet_01v8[id]}]
    list [llength $terms] [expr {[lindex $terms 1] eq {@m.xa.xdtm.xdtmost.msky130_fd_pr__pfet_01v8[id]}}]
} {2 1}
test terms-none {an expression with no vector fails} {
    catch {oppoint::terms {1 + 2}}
} 1

test schedule-times {two codes settle, step and read in order} {
    set times [oppoint::schedule {7 12}]
    lmap key {settled starts reads stop} {
        lmap value [dict get $times $key] {format %.4g [expr {1e6 * $value}]}
    }
} {249.5 {250 270} {269.5 289.5} 290}
proc pwl_at {points at} {
    set times {}
    set values {}
    foreach {time value} $points {
        lappend times $time
        lappend values $value
    }
    measure::value_at $times $values $at
}

test pwl-code3 {code 3 is high until the first step, then low for codes 7 and 12} {
    set points [oppoint::code_pwl 3 {7 12} [oppoint::schedule {7 12}]]
    lmap at {100e-6 249.5e-6 269.5e-6 289.5e-6} {pwl_at $points $at}
} {1.0 1.0 0.0 0.0}
test pwl-own-step {code 12 is high in its own step and in no other} {
    set points [oppoint::code_pwl 12 {7 12} [oppoint::schedule {7 12}]]
    lmap at {100e-6 260e-6 269.5e-6 275e-6 289.5e-6} {pwl_at $points $at}
} {0.0 0.0 0.0 1.0 1.0}
test pwl-reading-corner {every reading and the check before it are corners of the pwl} {
    set points [oppoint::code_pwl 12 {7 12} [oppoint::schedule {7 12}]]
    set times [dict keys $points]
    list [expr {"0.0002695" in $times}] [expr {"0.0002895" in $times}] [expr {"0.0002845" in $times}]
} {1 1 1}

# A table of the run with two codes: V_REF 0.10 V at code 7 and 0.12 V at
# code 12, every other probe flat. rows: time, then a value a vector.
proc step_table {changes} {
    set vectors [oppoint::vectors]
    set table [dict create time {0 245e-6 249.5e-6 264.5e-6 269.5e-6 284.5e-6 289.5e-6 290e-6}]
    set flat [dict create v(vrefp) 0.13 v(vrefn) 0.03 v(vptat) 0.108 v(xa.xcore.inp) 0.70005 \
                  v(xa.xcore.inn) 0.7 v(xa.xcore.det) 0.001 v(xa.vct) 0.38]
    foreach vector $vectors {
        set value [expr {[dict exists $flat $vector] ? [dict get $flat $vector] : 1e-7}]
        dict set table $vector [lrepeat 8 $value]
    }
    dict set table v(vrefp) {0.13 0.13 0.13 0.13 0.13 0.15 0.15 0.15}
    foreach {vector index value} $changes {
        dict set table $vector [lreplace [dict get $table $vector] $index $index $value]
    }
    return $table
}

test steps-read {each code is read at the end of its own step} {
    set run [oppoint::points [step_table {}] {7 12} [oppoint::schedule {7 12}]]
    list [format %.4f [dict get $run points 7 vref]] [format %.4f [dict get $run points 12 vref]] \
         [format %.3f [dict get $run settled vptat]] [format %.3g [dict get $run points 12 din]]
} {0.1000 0.1200 0.108 5e-05}
test steps-missing {a table without a probe's vector fails} {
    set table [step_table {}]
    dict unset table v(xa.vct)
    catch {oppoint::points $table {7 12} [oppoint::schedule {7 12}]}
} 1
test steps-short {a table that stops before the last reading fails} {
    set table [dict map {vector values} [step_table {}] {lrange $values 0 5}]
    catch {oppoint::points $table {7 12} [oppoint::schedule {7 12}]}
} 1

set settled [dict create vptat 0.08433]
proc good_point {args} {
    dict merge [dict create din -5.4e-5 det 7e-4 vptat 0.08433 drift 2e-6] $args
}

test doubts-good {the settled closed-loop point is trusted} {
    oppoint::doubts [good_point] $settled 1.8
} {}
test doubts-false {the false point of the review is refused on its inputs and its vptat} {
    llength [oppoint::doubts [good_point din 0.0178 vptat 0.0562] [dict create vptat 0.1030] 1.8]
} 2
test doubts-false-planted {a false point planted in a run's table is refused} {
    set table [step_table {v(vptat) 6 0.0562 v(vptat) 5 0.0562 v(xa.xcore.inp) 6 0.7178}]
    set run [oppoint::points $table {7 12} [oppoint::schedule {7 12}]]
    list [oppoint::doubts [dict get $run points 7] [dict get $run settled] 1.8] \
         [llength [oppoint::doubts [dict get $run points 12] [dict get $run settled] 1.8]]
} {{} 2}
test doubts-inputs {inputs 0.12 mV apart, either way round, are refused} {
    list [llength [oppoint::doubts [good_point din 1.2e-4] $settled 1.8]] \
         [llength [oppoint::doubts [good_point din -1.2e-4] $settled 1.8]]
} {1 1}
test doubts-inputs-near {inputs 0.08 mV apart are trusted} {
    oppoint::doubts [good_point din -8e-5] $settled 1.8
} {}
test doubts-kick {a point with the kick on is refused} {
    string match "kick on*" [lindex [oppoint::doubts [good_point det 1.2] $settled 1.8] 0]
} 1
test doubts-vptat {vptat 0.6 % above or below the settled state is refused, 0.4 % is not} {
    list [llength [oppoint::doubts [good_point vptat [expr {0.08433 * 1.006}]] $settled 1.8]] \
         [llength [oppoint::doubts [good_point vptat [expr {0.08433 * 0.994}]] $settled 1.8]] \
         [llength [oppoint::doubts [good_point vptat [expr {0.08433 * 0.996}]] $settled 1.8]]
} {1 1 0}
test doubts-moving {V_REF still moving by 0.02 % is refused} {
    string match "still moving*" [lindex [oppoint::doubts [good_point drift 2e-4] $settled 1.8] 0]
} 1
test steps-moving {a step that has not settled shows its drift} {
    set table [step_table {v(vrefp) 5 0.1499}]
    set run [oppoint::points $table {7 12} [oppoint::schedule {7 12}]]
    format %.2g [dict get $run points 12 drift]
} 0.00083

# -----------------------------------------------------------------------------
# Swept tables
# -----------------------------------------------------------------------------

set sweep [dict create temp-sweep {-40.0 -39.0 -38.0000000001 27.0 85.0} v(a) {1 2 3 4 5}]
test sweep-pick {the rows at the asked temperatures are picked} {
    dict get [blocks::at_temperatures $sweep {85 -38 -40} {v(a)}] v(a)
} {5 3 1}
test sweep-missing {a temperature the sweep lacks fails} {
    list [catch {blocks::at_temperatures $sweep {-40 0} {v(a)}} message] $message
} {1 {blocks: the sweep has no point at 0 C}}
test sweep-column {a column the sweep lacks fails} {
    catch {blocks::at_temperatures $sweep {-40} {v(b)}}
} 1

cleanupTests
