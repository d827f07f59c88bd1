#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# summary.tcl    one table of the crossed-corner runs
# -----------------------------------------------------------------------------

# Usage: tclsh tests/crossed/summary.tcl CONFIG FOLDER > FOLDER/summary.md
# FOLDER holds one folder a corner, each with the printout of `signoff sim`
# (sim.log) and its CPU seconds (cpu.txt). Every verdict shown is the one
# that signoff printed.

if {[llength $argv] != 2} {
    puts stderr "usage: summary.tcl CONFIG FOLDER"
    exit 2
}
lassign $argv config folder

# Rows shown as columns: row name, heading
set columns {
    loop_phase_margin         "PM (deg)"
    startup                   "start-up (us)"
    ccia_bias_compliance      "ccia compl. (%)"
    int_bias_compliance       "int compl. (%)"
    psrr_1k                   "PSRR 1k (dB)"
    psrr_10k                  "PSRR 10k (dB)"
    function_corners          "function (%)"
    wake_time                 "wake (us)"
    offset_after_cal_nominal  "offset after (uV)"
    supply_current            "IDD (uA)"
}

# Bench printouts shown as detail, bench: figures
set details {
    loop_stability  {phase_margin_deg crossover_hz loop_gain_dc_db vptat_mv}
    startup         {start_step_us start_ramp10u_us start_ramp1m_us code_step code_ramp10u code_ramp1m}
    compliance      {ccia_na int_na ccia_change_pct int_change_pct vptat_mv}
    psrr            {psrr_1k_db psrr_10k_db vptat_mv}
    wake            {core_ready_us ready_us ready_falls vref_mv function_error_pct ccia_na int_na offset_before_uv offset_after_uv trim_code residue_uv residue_lsb step_31_32_uv idd_ua}
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc short {value} {
    if {[string is double -strict $value]} {
        return [format %.4g $value]
    }
    return $value
}

# -----------------------------------------------------------------------------
# Corners and rows of the configuration
# -----------------------------------------------------------------------------

# Reads the [[corner]] and [[spec]] tables of a configuration and the files
# that it includes. Only the corners of the named file itself are reported,
# because the included ones are the locked corners that CI runs.
proc read_config {path {own 1}} {
    global corners corner scope
    set current ""
    set name ""
    foreach line [split [read_text $path] \n] {
        if {$current eq "" && [regexp {^\s*include\s*=\s*"([^"]+)"} $line -> included]} {
            read_config $included 0
            continue
        }
        if {[regexp {^\s*\[\[(\w+)\]\]} $line -> current]} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            continue
        }
        set value [string trim $value {"}]
        if {$current eq "corner"} {
            if {$key eq "name"} {
                set name $value
                if {$own} {
                    lappend corners $name
                }
                dict set corner $name [dict create process - vdd - temp - res typical cap typical]
            } else {
                dict set corner $name $key $value
            }
        } elseif {$current eq "spec"} {
            if {$key eq "name"} {
                set name $value
                dict set scope $name "every corner"
            } elseif {$key eq "corners"} {
                dict set scope $name "[join [regexp -all -inline {\w+} $value] {, }] only"
            } elseif {$key eq "stretch" && $value eq "true"} {
                dict set scope $name "stretch"
            }
        }
    }
}

set corners {}
set corner  [dict create]
set scope   [dict create]
read_config $config
if {[llength $corners] == 0} {
    puts stderr "summary: no corner in $config"
    exit 1
}

# -----------------------------------------------------------------------------
# Verdicts and printouts of each run
# -----------------------------------------------------------------------------

set verdicts [dict create]
set printed  [dict create]
set cpu      [dict create]
set errors   [dict create]
foreach name $corners {
    set log [file join $folder $name sim.log]
    if {![file readable $log]} {
        dict lappend errors $name "no sim.log"
        continue
    }
    foreach line [split [read_text $log] \n] {
        if {[regexp {^row (\w+), ([^:]+): (\S+) (\S*) ?\((.*)\) at (\S+)$} $line -> row status value unit limit where]} {
            dict set verdicts $name $row [dict create status $status value $value limit $limit unit $unit]
        } elseif {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> row status reason]} {
            # A row without a figure (not measured, or any other form) is
            # shown as a miss with signoff's reason, never left out.
            dict set verdicts $name $row [dict create status $status value - limit - unit "" reason $reason]
            dict lappend errors $name "row $row, $status: $reason"
        } elseif {[regexp {^(\w+) (\w+): (.*)$} $line -> bench where figures] && $where eq $name} {
            foreach pair [split $figures ,] {
                if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> figure value]} {
                    dict set printed $name $bench $figure $value
                }
            }
        } elseif {[regexp {^SIGNOFF (ERROR|FAIL)} $line] || [regexp -nocase {^\S*\s*error} $line]} {
            dict lappend errors $name [string trim $line]
        }
    }
    set path [file join $folder $name cpu.txt]
    if {[file readable $path] && [regexp -line {^\s*([0-9.]+)\s+([0-9.]+)\s*$} [read_text $path] -> user system]} {
        dict set cpu $name [expr {$user + $system}]
    }
}

# A corner without a log, or with no row judged, or a row without a figure,
# is a run that did not serve; the summary then fails, after printing all
# that it read.
foreach name $corners {
    if {![dict exists $verdicts $name]} {
        dict lappend errors $name "no row was judged"
    }
}

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

puts "# Crossed corners"
puts ""
puts "Each corner below was run once, without mismatch samples, by"
puts "`signoff sim $config`. A figure in bold is one that signoff printed as"
puts "missed, and a dash is a row with no figure."
puts ""
puts "| Corner | Process | vdd (V) | temp (C) | res, cap |"
puts "|---|---|---|---|---|"
foreach name $corners {
    set c [dict get $corner $name]
    puts "| $name | [dict get $c process] | [dict get $c vdd] | [dict get $c temp] | [dict get $c res], [dict get $c cap] |"
}
puts ""

puts "## Rows"
puts ""
set headings {}
foreach {row heading} $columns {
    lappend headings $heading
}
puts "| Corner | [join $headings { | }] |"
puts "|---|[string repeat ---| [llength $headings]]"
foreach name $corners {
    set cells [list $name]
    foreach {row heading} $columns {
        if {![dict exists $verdicts $name $row]} {
            lappend cells -
            continue
        }
        set verdict [dict get $verdicts $name $row]
        set value [short [dict get $verdict value]]
        if {[string match met* [dict get $verdict status]] || [string match measured* [dict get $verdict status]]} {
            lappend cells $value
        } else {
            lappend cells "**$value**"
        }
    }
    puts "| [join $cells { | }] |"
}
puts ""

puts "## Rows not met"
puts ""
set misses 0
foreach name $corners {
    if {![dict exists $verdicts $name]} {
        continue
    }
    dict for {row verdict} [dict get $verdicts $name] {
        set status [dict get $verdict status]
        if {[string match met* $status] || [string match measured* $status]} {
            continue
        }
        if {$misses == 0} {
            puts "| Corner | Row | Figure | Limit | Row holds at | Status |"
            puts "|---|---|---|---|---|---|"
        }
        incr misses
        set held [expr {[dict exists $scope $row] ? [dict get $scope $row] : "-"}]
        puts "| $name | $row | [short [dict get $verdict value]] [dict get $verdict unit] | [dict get $verdict limit] | $held | $status |"
    }
}
if {$misses == 0} {
    puts "Every row that was judged is met."
}
puts ""

if {[dict size $errors] > 0} {
    puts "## Runs that failed"
    puts ""
    dict for {name lines} $errors {
        foreach line $lines {
            puts "- $name: $line"
        }
    }
    puts ""
}

puts "## Bench figures"
puts ""
dict for {bench figures} $details {
    puts "### $bench"
    puts ""
    puts "| Corner | [join $figures { | }] |"
    puts "|---|[string repeat ---| [llength $figures]]"
    foreach name $corners {
        set cells [list $name]
        foreach figure $figures {
            if {[dict exists $printed $name $bench $figure]} {
                lappend cells [short [dict get $printed $name $bench $figure]]
            } else {
                lappend cells -
            }
        }
        puts "| [join $cells { | }] |"
    }
    puts ""
}

puts "## CPU time"
puts ""
puts "| Corner | CPU (s) |"
puts "|---|---|"
set total 0.0
foreach name $corners {
    if {[dict exists $cpu $name]} {
        set seconds [dict get $cpu $name]
        set total [expr {$total + $seconds}]
        puts "| $name | [format %.0f $seconds] |"
    } else {
        puts "| $name | - |"
    }
}
puts "| total | [format %.0f $total] |"

if {[dict size $errors] > 0} {
    puts stderr "summary: [dict size $errors] of [llength $corners] corners have failed runs or rows without a figure"
    exit 1
}
