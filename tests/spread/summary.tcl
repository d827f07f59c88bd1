#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# summary.tcl    spread of the V_PTAT ratio error over mismatch samples
# -----------------------------------------------------------------------------

# Usage: tclsh tests/spread/summary.tcl FOLDER COUNT > summary.md
# FOLDER is the ptat_ratio folder of a `signoff sim ... --samples COUNT` run,
# with one folder a sample (tt_sample_1 to tt_sample_COUNT), each holding the
# bench's printout (command.log). Every sample must be there with all three
# figures, or the summary fails.

namespace eval spread {
    variable figures {error_pct error_recal_pct error_held_pct}
}

# The three figures of one run's printout, as a dict; an error when one is
# missing, printed twice or not a number.
proc spread::read_run {path} {
    variable figures
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result [dict create]
    foreach name $figures {
        set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $values] != 2} {
            error "spread: $path prints $name [expr {[llength $values] / 2}] times, not once"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || $value < 0} {
            error "spread: $path prints $name = $value, not a magnitude"
        }
        dict set result $name $value
    }
    return $result
}

# Mean, standard deviation (n - 1) and largest value of a list of two or
# more values.
proc spread::stats {values} {
    set count [llength $values]
    if {$count < 2} {
        error "spread: $count values are too few for a spread"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    set worst [lindex $values 0]
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
        set worst [expr {max($worst, $value)}]
    }
    return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}] worst $worst]
}

# Every sample's figures, sample -> dict; an error when a sample is missing.
proc spread::read_folder {folder count} {
    set runs [dict create]
    for {set sample 1} {$sample <= $count} {incr sample} {
        set path [file join $folder tt_sample_$sample command.log]
        if {![file readable $path]} {
            error "spread: no printout of sample $sample ($path)"
        }
        dict set runs $sample [read_run $path]
    }
    return $runs
}

proc spread::report {folder count} {
    variable figures
    set runs [read_folder $folder $count]
    set lines {}
    lappend lines "| Figure | Mean (%) | Sigma (%) | Worst (%) |" "|---|---|---|---|"
    foreach name $figures {
        set values {}
        dict for {sample run} $runs {
            lappend values [dict get $run $name]
        }
        set s [stats $values]
        lappend lines [format "| %s | %.4f | %.4f | %.4f |" $name [dict get $s mean] [dict get $s sigma] [dict get $s worst]]
    }
    lappend lines "" "| Sample | [join $figures { | }] |" "|---|---|---|---|"
    dict for {sample run} $runs {
        set cells [list $sample]
        foreach name $figures {
            lappend cells [format %.4f [dict get $run $name]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 1]]} {
        puts stderr "usage: summary.tcl FOLDER COUNT"
        exit 2
    }
    lassign $argv folder count
    if {[catch {spread::report $folder $count} report]} {
        puts stderr $report
        exit 1
    }
    puts "# V_PTAT ratio error over $count mismatch samples at tt"
    puts ""
    puts "Each sample was run once by `signoff sim signoff/gamutbias.toml ptat_ratio"
    puts "--corner tt --samples $count` on the extracted core; error_pct is the worse"
    puts "of the recalibrated and the held-code figure, with the decision noise"
    puts "counted."
    puts ""
    puts $report
}
