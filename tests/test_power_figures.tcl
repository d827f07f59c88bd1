# -----------------------------------------------------------------------------
# test_power_figures.tcl    known-answer tests of the flow's power figures
# -----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] flow power_figures.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

proc report {internal switching leakage total} {
    format {Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           4.2271e-08 2.1639e-09 3.6468e-10 4.4799e-08  33.5%%
Clock                4.6358e-08 1.8522e-08 1.1009e-10 6.4990e-08  48.7%%
----------------------------------------------------------------
Total                %s %s %s %s 100.0%%
                          73.5%%      25.7%%       0.9%%} $internal $switching $leakage $total
}

set wake [report 9.8146e-08 3.4277e-08 1.1521e-09 1.3358e-07]
set idle [report 8.5702e-08 1.8178e-08 1.1113e-09 1.0499e-07]

# -----------------------------------------------------------------------------
# Power report
# -----------------------------------------------------------------------------

test totals-known {the Total row is read in W} {
    set totals [power::totals $wake]
    list [near [dict get $totals total] 1.3358e-07] [near [dict get $totals leakage] 1.1521e-09] \
         [near [dict get $totals switching] 3.4277e-08]
} {1 1 1}
test figures-nanowatts {the figures are in nW, each from its own window} {
    set figures [power::figures $wake $idle]
    list [near [dict get $figures wake_power_nw] 133.58] [near [dict get $figures idle_power_nw] 104.99] \
         [near [dict get $figures idle_leakage_nw] 1.1113]
} {1 1 1}
test figures-order {swapped windows swap the figures} {
    set figures [power::figures $idle $wake]
    list [near [dict get $figures wake_power_nw] 104.99] [near [dict get $figures idle_power_nw] 133.58]
} {1 1}
test totals-missing {a report without its Total row fails} -body {
    power::totals [string map {Total Sum} $wake]
} -returnCodes error -match glob -result {no Total row*}
test totals-empty {an empty report fails} -body {
    power::totals ""
} -returnCodes error -match glob -result {no Total row*}
test totals-garbled {a garbled number fails} -body {
    power::totals [report 9.8146e-08 3.4277e-0x 1.1521e-09 1.3358e-07]
} -returnCodes error -match glob -result {no Total row*}
test totals-inconsistent {a total twice its components fails} -body {
    power::totals [report 9.8146e-08 3.4277e-08 1.1521e-09 2.6716e-07]
} -returnCodes error -match glob -result {power components sum*}
test totals-zero {a zero total fails} -body {
    power::totals [report 0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00]
} -returnCodes error -match glob -result {total power of*}

# -----------------------------------------------------------------------------
# Annotation
# -----------------------------------------------------------------------------

set annotation "vcd           923\nunannotated     0\n"

test annotated-known {every pin annotated} {
    power::annotated "Annotated 923 pin activities." $annotation
} 923
test annotated-scope {a wrong scope annotates nothing and fails} -body {
    power::annotated "Annotated 0 pin activities." $annotation
} -returnCodes error -match glob -result {*no pin*}
test annotated-left {pins left without activity fail} -body {
    power::annotated "Annotated 900 pin activities." "vcd           900\nunannotated    23\n"
} -returnCodes error -match glob -result {23 pins*}
test annotated-missing {a missing read_vcd line fails} -body {
    power::annotated "" $annotation
} -returnCodes error -match glob -result {*no annotation}
test annotated-no-report {a missing annotation report fails} -body {
    power::annotated "Annotated 923 pin activities." ""
} -returnCodes error -match glob -result {no annotation report}

cleanupTests
