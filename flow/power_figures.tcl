# -----------------------------------------------------------------------------
# power_figures.tcl    figures from OpenSTA power and annotation reports
# -----------------------------------------------------------------------------

namespace eval power {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Total row of report_power, in W. The row must add up, so that a shifted
# column or a lost digit fails rather than gives a figure.
proc power::totals {report} {
    variable number
    set row "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)(?:\\s|$)"
    if {![regexp -line $row $report -> internal switching leakage total]} {
        error "no Total row in the power report"
    }
    if {$total <= 0.0} {
        error "total power of $total W"
    }
    set sum [expr {$internal + $switching + $leakage}]
    if {abs($sum - $total) > 0.01 * $total} {
        error "power components sum to $sum W against a total of $total W"
    }
    dict create internal $internal switching $switching leakage $leakage total $total
}

# Pins annotated by read_vcd, every one of which must be
proc power::annotated {log report} {
    if {![regexp {Annotated (\d+) pin activities} $log -> count]} {
        error "read_vcd reported no annotation"
    }
    if {$count == 0} {
        error "the VCD annotated no pin, check its scope"
    }
    if {![regexp -line {^unannotated\s+(\d+)\s*$} $report -> left]} {
        error "no annotation report"
    }
    if {$left != 0} {
        error "$left pins without VCD activity"
    }
    return $count
}

# wake_power_nw and idle_power_nw from the two windows' reports
proc power::figures {wake_report idle_report} {
    set wake [power::totals $wake_report]
    set idle [power::totals $idle_report]
    dict create \
        wake_power_nw [expr {[dict get $wake total] * 1e9}] \
        idle_power_nw [expr {[dict get $idle total] * 1e9}] \
        idle_leakage_nw [expr {[dict get $idle leakage] * 1e9}]
}
