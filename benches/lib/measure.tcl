# -----------------------------------------------------------------------------
# measure.tcl    waveform measurements for the gamutbias testbenches
# -----------------------------------------------------------------------------

namespace eval measure {}

# -----------------------------------------------------------------------------
# Table input
# -----------------------------------------------------------------------------

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict of column name -> list of numbers. Any unparsed line is an error.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "measure: table $path has no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    foreach name $names {
        set columns($name) {}
    }

    set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: $path line $row has [llength $fields] fields, expected $width"
        }
        foreach name $names field $fields {
            if {![regexp $number_pattern $field]} {
                error "measure: $path line $row: '$field' is not a number"
            }
            lappend columns($name) [expr {double($field)}]
        }
    }

    set table [dict create]
    foreach name $names {
        dict set table $name $columns($name)
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# -----------------------------------------------------------------------------
# Crossings and samples
# -----------------------------------------------------------------------------

# First time after start at which values cross level in the given direction
# (rise or fall), linearly interpolated. Returns "" when there is none.
proc measure::crossing {times values level direction {start -1e99}} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not $direction"
    }
    set previous_time ""
    set previous_value ""
    foreach time $times value $values {
        if {$time < $start} {
            set previous_time $time
            set previous_value $value
            continue
        }
        if {$previous_value ne "" && $previous_time >= $start} {
            set up [expr {$previous_value < $level && $value >= $level}]
            set down [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                set span [expr {$value - $previous_value}]
                return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / $span}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return ""
}

# Number of crossings of level in one direction at or after start.
proc measure::count_crossings {times values level direction {start -1e99}} {
    set count 0
    set from $start
    while 1 {
        set at [crossing $times $values $level $direction $from]
        if {$at eq ""} {
            return $count
        }
        incr count
        set next ""
        foreach time $times {
            if {$time > $at} {
                set next $time
                break
            }
        }
        if {$next eq ""} {
            return $count
        }
        set from $next
    }
}

# Value at a time, linearly interpolated; an error outside the record.
proc measure::value_at {times values at} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$at < $first || $at > $last} {
        error "measure: time $at outside the record ($first to $last)"
    }
    set previous_time $first
    set previous_value [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [lindex $values end]
}

# Time average between two times (trapezoidal), an error when the window is
# empty or outside the record.
proc measure::mean_between {times values from to} {
    if {!($to > $from)} {
        error "measure: empty window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: window $from to $to outside the record"
    }
    set area 0.0
    set previous_time $from
    set previous_value [value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} {
            continue
        }
        if {$time >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last_value [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($last_value + $previous_value) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# -----------------------------------------------------------------------------
# Settling and worst cases
# -----------------------------------------------------------------------------

# Given sample times and values, the time of the first sample from which every
# later sample lies within tolerance (relative) of the last one. Returns the
# first sample time when all of them do.
proc measure::settled_from {times values tolerance} {
    if {[llength $times] == 0 || [llength $times] != [llength $values]} {
        error "measure: settling needs equal, non-empty sample lists"
    }
    set final [lindex $values end]
    set band [expr {abs($final) * $tolerance}]
    set settled [lindex $times end]
    for {set index [expr {[llength $values] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $band} {
            break
        }
        set settled [lindex $times $index]
    }
    return $settled
}

# Largest magnitude of a list, and the index where it stands.
proc measure::worst_abs {values} {
    if {[llength $values] == 0} {
        error "measure: no values to take a worst case of"
    }
    set worst -1.0
    set worst_index -1
    set index 0
    foreach value $values {
        if {abs($value) > $worst} {
            set worst [expr {abs(double($value))}]
            set worst_index $index
        }
        incr index
    }
    return [list $worst $worst_index]
}

# -----------------------------------------------------------------------------
# Core sanity
# -----------------------------------------------------------------------------

# The expected vptat at a temperature: 2 (kT/q) ln 8, since R2 = 2 R1.
proc measure::vptat_expected {temp_c} {
    set boltzmann 1.380649e-23
    set charge 1.602176634e-19
    return [expr {2.0 * $boltzmann * ($temp_c + 273.15) / $charge * log(8.0)}]
}

# True when a measured vptat shows a live core (within 30 % of expected).
proc measure::core_alive {vptat temp_c} {
    set expected [vptat_expected $temp_c]
    return [expr {abs($vptat / $expected - 1.0) <= 0.30}]
}

# Prints one figure the way signoff reads it.
proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc measure::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "measure: environment variable $name is not set"
    }
    return $::env($name)
}
