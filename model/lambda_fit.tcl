#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# lambda_fit.tcl    lambda code fit against a current-sense shunt
# -----------------------------------------------------------------------------

namespace eval lambda {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# -----------------------------------------------------------------------------
# Table input
# -----------------------------------------------------------------------------

proc lambda::number {text what} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        error "lambda_fit: $what '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc lambda::read_table {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "lambda_fit: no table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set codes {}
    set temps {}
    set header_seen 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }

        # header
        if {!$header_seen} {
            if {[lindex $fields 0] ne "temp_c" || [llength $fields] < 2} {
                error "lambda_fit: $path line $line_number is not a temp_c codeN header"
            }
            foreach name [lrange $fields 1 end] {
                if {![regexp {^code([0-9]|1[0-5])$} $name -> code]} {
                    error "lambda_fit: $path line $line_number: '$name' is not code0 to code15"
                }
                if {$code in $codes} {
                    error "lambda_fit: $path line $line_number: $name appears twice"
                }
                lappend codes $code
                set columns($code) {}
            }
            set header_seen 1
            continue
        }

        # data row
        if {[llength $fields] != [llength $codes] + 1} {
            error "lambda_fit: $path line $line_number has [llength $fields] fields,\
                expected [expr {[llength $codes] + 1}]"
        }
        set temp [number [lindex $fields 0] "$path line $line_number: temperature"]
        if {[llength $temps] > 0 && $temp <= [lindex $temps end]} {
            error "lambda_fit: $path line $line_number: temperature $temp does not ascend"
        }
        lappend temps $temp
        foreach code $codes field [lrange $fields 1 end] {
            set volts [number $field "$path line $line_number: V_REF"]
            if {$volts <= 0} {
                error "lambda_fit: $path line $line_number: V_REF $volts is not positive"
            }
            lappend columns($code) $volts
        }
    }

    if {!$header_seen} {
        error "lambda_fit: $path has no temp_c header"
    }
    if {[llength $temps] < 3} {
        error "lambda_fit: $path has [llength $temps] rows, at least 3 are needed"
    }
    set vref [dict create]
    foreach code $codes {
        dict set vref $code $columns($code)
    }
    return [dict create temps $temps codes $codes vref $vref]
}

# -----------------------------------------------------------------------------
# V_REF between rows
# -----------------------------------------------------------------------------

proc lambda::column {table code} {
    if {![dict exists $table vref $code]} {
        error "lambda_fit: no code $code in the table (have [dict get $table codes])"
    }
    return [dict get $table vref $code]
}

# Quadratic through the three nearest rows, exact for V_REF up to second
# order in T wherever the 27 C row is missing.
proc lambda::vref_at {table code temp} {
    set temps [dict get $table temps]
    set volts [column $table $code]
    set temp [number $temp temperature]
    set last [expr {[llength $temps] - 1}]
    if {$temp < [lindex $temps 0] || $temp > [lindex $temps end]} {
        error [format "lambda_fit: %g C is outside the table span %g to %g C" \
            $temp [lindex $temps 0] [lindex $temps end]]
    }

    set index [lsearch -exact -real $temps $temp]
    if {$index >= 0} {
        return [lindex $volts $index]
    }

    # nearest three rows
    set high 1
    while {[lindex $temps $high] < $temp} {
        incr high
    }
    set low [expr {$high - 1}]
    if {$low == 0} {
        set first 0
    } elseif {$high == $last} {
        set first [expr {$last - 2}]
    } elseif {$temp - [lindex $temps [expr {$low - 1}]] <= [lindex $temps [expr {$high + 1}]] - $temp} {
        set first [expr {$low - 1}]
    } else {
        set first $low
    }

    # Lagrange
    set result 0.0
    for {set i $first} {$i < $first + 3} {incr i} {
        set weight 1.0
        for {set j $first} {$j < $first + 3} {incr j} {
            if {$j != $i} {
                set weight [expr {$weight * ($temp - [lindex $temps $j])
                    / ([lindex $temps $i] - [lindex $temps $j])}]
            }
        }
        set result [expr {$result + $weight * [lindex $volts $i]}]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Ratio error and fit
# -----------------------------------------------------------------------------

proc lambda::errors {table code tc1 tc2} {
    set tc1 [number $tc1 tc1]
    set tc2 [number $tc2 tc2]
    set vref_27 [vref_at $table $code 27]
    set result {}
    foreach temp [dict get $table temps] volts [column $table $code] {
        set delta [expr {$temp - 27.0}]
        set shunt [expr {1.0 + $tc1 * $delta + $tc2 * $delta * $delta}]
        lappend result [expr {100.0 * ($shunt / ($volts / $vref_27) - 1.0)}]
    }
    return $result
}

proc lambda::fit {table tc1 tc2} {
    set worst [dict create]
    set worst_temp [dict create]
    set best_code ""
    foreach code [dict get $table codes] {
        set largest -1.0
        foreach temp [dict get $table temps] value [errors $table $code $tc1 $tc2] {
            if {abs($value) > $largest} {
                set largest [expr {abs($value)}]
                set at $temp
            }
        }
        dict set worst $code $largest
        dict set worst_temp $code $at

        # ties go to the lower code
        if {$best_code eq "" || $largest < $best_error
                || ($largest == $best_error && $code < $best_code)} {
            set best_code $code
            set best_error $largest
        }
    }
    return [dict create worst $worst best_code $best_code \
        best_error_pct $best_error worst_temp $worst_temp]
}

# Least-squares slope over the table, divided by V_REF(27 C), in %/C
proc lambda::code_tc {table code} {
    set vref_27 [vref_at $table $code 27]
    set count 0
    set sum_t 0.0; set sum_v 0.0; set sum_tt 0.0; set sum_tv 0.0
    foreach temp [dict get $table temps] volts [column $table $code] {
        incr count
        set sum_t  [expr {$sum_t + $temp}]
        set sum_v  [expr {$sum_v + $volts}]
        set sum_tt [expr {$sum_tt + $temp * $temp}]
        set sum_tv [expr {$sum_tv + $temp * $volts}]
    }
    set slope [expr {($count * $sum_tv - $sum_t * $sum_v) / ($count * $sum_tt - $sum_t * $sum_t)}]
    return [expr {100.0 * $slope / $vref_27}]
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

proc lambda::main {arguments} {
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        error "usage: tclsh lambda_fit.tcl TABLE TC1 \[TC2\]"
    }
    lassign $arguments path tc1 tc2
    if {$tc2 eq ""} {
        set tc2 0
    }
    set table [read_table $path]
    set result [fit $table $tc1 $tc2]
    foreach code [lsort -integer [dict get $table codes]] {
        puts [format "code %d worst_pct %.4f at_c %g tc_pct %.4f" $code \
            [dict get $result worst $code] [dict get $result worst_temp $code] \
            [code_tc $table $code]]
    }
    puts "best_code = [dict get $result best_code]"
    puts [format "best_error_pct = %.4f" [dict get $result best_error_pct]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lambda::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
