# -----------------------------------------------------------------------------
# test_crossed_summary.tcl    the crossed-corner summary on planted logs
# -----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tests crossed summary.tcl]
set cases  [file join $root tests cases crossed_summary]

# A folder with one sim.log a corner, each made from a case log with the
# corner's name put in; an empty case leaves that corner without a log.
proc folder_with {hot cold} {
    set folder [makeDirectory summary_[incr ::folders]]
    foreach corner {hot cold} case [list $hot $cold] {
        if {$case eq ""} {
            continue
        }
        file mkdir [file join $folder $corner]
        set in [open [file join $::cases $case.log] r]
        set text [string map [list CORNER $corner] [read $in]]
        close $in
        set out [open [file join $folder $corner sim.log] w]
        puts -nonewline $out $text
        close $out
    }
    return $folder
}
set folders 0

# Runs the summary; returns {exit-status report}.
proc summary {folder} {
    set status [catch {exec tclsh $::script [file join $::cases config.toml] $folder 2>@1} report]
    return [list $status $report]
}

# The line of one corner in the table of rows, whose columns are the
# summary's fixed list of rows (start-up is the second, wake the eighth).
proc row_line {report corner} {
    set start [string first "## Rows\n" $report]
    set end [string first "## Rows not met" $report]
    set section [string range $report $start $end]
    if {![regexp -line "^\\| $corner \\| \[^\\n\]*$" $section line]} {
        return ""
    }
    return $line
}

test summary-met {every row met: exit 0, figures in the table} {
    lassign [summary [folder_with met met]] status report
    list $status [row_line $report hot] [string match "*Every row that was judged is met.*" $report]
} {0 {| hot | - | 86.72 | - | - | - | - | - | 852.1 | - | - |} 1}

test summary-missed-cold {a missed row is bold and listed at its own corner} {
    lassign [summary [folder_with met missed]] status report
    list $status [row_line $report hot] [row_line $report cold] \
        [regexp -line {^\| cold \| startup \| 121.5 us \| at most 110 \| every corner \| missed on the schematic \|$} $report]
} {0 {| hot | - | 86.72 | - | - | - | - | - | 852.1 | - | - |} {| cold | - | **121.5** | - | - | - | - | - | 901.4 | - | - |} 1}

test summary-missed-hot {the same miss at the other corner lands there} {
    lassign [summary [folder_with missed met]] status report
    list $status [row_line $report hot] [row_line $report cold]
} {0 {| hot | - | **121.5** | - | - | - | - | - | 901.4 | - | - |} {| cold | - | 86.72 | - | - | - | - | - | 852.1 | - | - |}}

test summary-unmeasured {a row without a figure fails the summary and is listed} {
    lassign [summary [folder_with met unmeasured]] status report
    list $status [row_line $report cold] \
        [string match "*- cold: row startup, not measured: 1 of 1 runs gave no value*" $report] \
        [string match "*Every row that was judged is met.*" $report]
} {1 {| cold | - | **-** | - | - | - | - | - | 852.1 | - | - |} 1 0}

test summary-no-log {a corner without a log fails the summary} {
    lassign [summary [folder_with met ""]] status report
    list $status [string match "*- cold: no sim.log*" $report]
} {1 1}

test summary-garbled {a log with no row line fails the summary} {
    set folder [folder_with met met]
    set out [open [file join $folder cold sim.log] w]
    puts $out "Traceback (most recent call last):"
    close $out
    lassign [summary $folder] status report
    list $status [string match "*- cold: no row was judged*" $report]
} {1 1}

cleanupTests
