# -----------------------------------------------------------------------------
# test_spread.tcl    known-answer tests of the V_PTAT spread summary
# -----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests spread summary.tcl]
set cases [file join $root tests cases spread]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

# A folder of samples made from case printouts, in the order given.
proc samples {args} {
    set folder [makeDirectory spread_[incr ::folders]]
    set sample 0
    foreach case $args {
        incr sample
        file mkdir [file join $folder tt_sample_$sample]
        file copy [file join $::cases $case.log] [file join $folder tt_sample_$sample command.log]
    }
    return $folder
}
set folders 0

test spread-stats {mean, sigma (n - 1) and worst of 0.1, 0.2, 0.3} {
    set s [spread::stats {0.1 0.2 0.3}]
    list [near [dict get $s mean] 0.2] [near [dict get $s sigma] 0.1] [near [dict get $s worst] 0.3]
} {1 1 1}
test spread-stats-order {the worst does not depend on the order} {
    list [dict get [spread::stats {0.3 0.1 0.2}] worst] [dict get [spread::stats {0.1 0.3 0.2}] worst]
} {0.3 0.3}
test spread-stats-one {one value gives no spread} {
    catch {spread::stats {0.1}}
} 1
test spread-read {the three figures are read, the others left} {
    spread::read_run [file join $cases low.log]
} {error_pct 0.1 error_recal_pct 0.1 error_held_pct 0.05}
test spread-report {each figure's spread over three samples} {
    set report [spread::report [samples low high mid] 3]
    list [regexp -line {^\| error_pct \| 0\.2000 \| 0\.1000 \| 0\.3000 \|$} $report] \
         [regexp -line {^\| error_recal_pct \| 0\.1500 \| 0\.0500 \| 0\.2000 \|$} $report] \
         [regexp -line {^\| error_held_pct \| 0\.1833 \| 0\.1258 \| 0\.3000 \|$} $report]
} {1 1 1}
test spread-missing-figure {a printout without the held figure fails} {
    catch {spread::report [samples low no_held mid] 3}
} 1
test spread-garbled {a figure that is not a number fails} {
    catch {spread::report [samples low garbled mid] 3}
} 1
test spread-twice {a figure printed twice fails} {
    catch {spread::report [samples low twice mid] 3}
} 1
test spread-missing-sample {fewer samples than asked for fails} {
    catch {spread::report [samples low high] 3}
} 1

cleanupTests
