# -----------------------------------------------------------------------------
# test_lambda_fit.tcl    known-answer tests of the lambda code fit
# -----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root model lambda_fit.tcl]
source $script

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

proc all_near {values expected {tolerance 1e-9}} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach a $values b $expected {
        if {![near $a $b $tolerance]} {
            return 0
        }
    }
    return 1
}

proc case {name} {
    file join $::root tests cases lambda_$name.txt
}

set slopes [lambda::read_table [case slopes]]
set ends   [lambda::read_table [case ends]]

# -----------------------------------------------------------------------------
# Table input
# -----------------------------------------------------------------------------

test read-columns {temperatures, codes in file order and volts by code} {
    list [dict get $slopes temps] [dict get $slopes codes] [dict get $slopes vref 12]
} {{-40.0 0.0 27.0 50.0 85.0} {3 12 9} {0.0598 0.0838 0.1 0.1138 0.1348}}

test read-missing {a missing file is an error} -body {
    lambda::read_table [case none]
} -returnCodes error -match glob -result {lambda_fit: no table *}
test read-number {a garbled number is an error} -body {
    lambda::read_table [case bad_number]
} -returnCodes error -match glob -result {*'O.1000' is not a number}
test read-short {a short row is an error} -body {
    lambda::read_table [case bad_short]
} -returnCodes error -match glob -result {*line 3 has 2 fields, expected 3}
test read-empty {a table without rows is an error} -body {
    lambda::read_table [case bad_empty]
} -returnCodes error -match glob -result {*has no temp_c header}
test read-header {a header without temp_c is an error} -body {
    lambda::read_table [case bad_header]
} -returnCodes error -match glob -result {*is not a temp_c codeN header}
test read-code {a code above 15 is an error} -body {
    lambda::read_table [case bad_code]
} -returnCodes error -match glob -result {*'code16' is not code0 to code15}
test read-order {a falling temperature is an error} -body {
    lambda::read_table [case bad_order]
} -returnCodes error -match glob -result {*does not ascend}
test read-twice {a repeated temperature is an error} -body {
    lambda::read_table [case bad_twice]
} -returnCodes error -match glob -result {*does not ascend}
test read-rows {two rows are too few} -body {
    lambda::read_table [case bad_rows]
} -returnCodes error -match glob -result {*has 2 rows, at least 3 are needed}
test read-vref {a zero V_REF is an error} -body {
    lambda::read_table [case bad_vref]
} -returnCodes error -match glob -result {*V_REF 0.0 is not positive}

# -----------------------------------------------------------------------------
# Interpolation
# -----------------------------------------------------------------------------

set window [lambda::read_table [case window]]

test vref-row {a row is returned as written} {
    lambda::vref_at $window 0 10
} 0.2
test vref-nearest-low {15 C takes the rows at 0, 10 and 20 C} {
    near [lambda::vref_at $window 0 15] 0.2875
} 1
test vref-nearest-high {30 C takes the rows at 10, 20 and 40 C} {
    near [lambda::vref_at $window 0 30] [expr {0.4 + 1.4 / 3.0}]
} 1
test vref-27-missing {a second-order V_REF is exact at a missing 27 C} {
    set quad [lambda::read_table [case quad]]
    list [near [lambda::vref_at $quad 1 27] 0.1 1e-12] [near [lambda::vref_at $quad 14 27] 0.1 1e-12]
} {1 1}
test vref-outside {a temperature beyond the span is an error} -body {
    lambda::vref_at $window 0 41
} -returnCodes error -match glob -result {*outside the table span*}
test vref-no-code {an absent code is an error} -body {
    lambda::vref_at $window 7 10
} -returnCodes error -match glob -result {lambda_fit: no code 7 *}

# -----------------------------------------------------------------------------
# Ratio error
# -----------------------------------------------------------------------------

test error-tracking {a V_REF that follows 0.30 %/C reads without error} {
    all_near [lambda::errors $slopes 3 0.003 0] {0 0 0 0 0}
} 1
test error-tracking-tc2 {a V_REF that follows the shunt with its tc2 reads without error} {
    all_near [lambda::errors $slopes 9 0.003 1e-5] {0 0 0 0 0}
} 1
test error-doubled {a doubled slope gives (1 + 0.003 dT) / (1 + 0.006 dT) - 1} {
    all_near [lambda::errors $slopes 12 0.003 0] [list \
        [expr {100.0 * (0.799 / 0.598 - 1)}] [expr {100.0 * (0.919 / 0.838 - 1)}] 0 \
        [expr {100.0 * (1.069 / 1.138 - 1)}] [expr {100.0 * (1.174 / 1.348 - 1)}]]
} 1
test error-sign {a V_REF rising faster than the shunt reads low at 85 C} {
    set error_85 [lindex [lambda::errors $slopes 12 0.003 0] end]
    list [expr {$error_85 < 0}] [near $error_85 -12.908012 1e-6]
} {1 1}
test error-no-27 {27 C outside the span is an error} -body {
    lambda::errors [lambda::read_table [case no27]] 3 0.003 0
} -returnCodes error -match glob -result {lambda_fit: 27 C is outside the table span*}
test error-bad-tc {a garbled tc1 is an error} -body {
    lambda::errors $slopes 3 0.3% 0
} -returnCodes error -match glob -result {*tc1 '0.3%' is not a number}

# -----------------------------------------------------------------------------
# Worst per code and best code
# -----------------------------------------------------------------------------

test fit-doubled {the doubled slope is worst at -40 C with 33.61 %} {
    set result [lambda::fit $slopes 0.003 0]
    set worst [dict get $result worst 12]
    list [near $worst [expr {100.0 * ((1 - 0.201) / (1 - 0.402) - 1)}]] \
        [near $worst 33.61 1e-4] [dict get $result worst_temp 12]
} {1 1 -40.0}
test fit-cold {a negative error at -40 C outweighs a smaller positive one at 85 C} {
    set result [lambda::fit $ends 0.003 0]
    list [near [dict get $result worst 5] 20.1] [dict get $result worst_temp 5]
} {1 -40.0}
test fit-hot {a positive error at 85 C outweighs a smaller negative one at -40 C} {
    set result [lambda::fit $ends 0.003 0]
    list [near [dict get $result worst 6] [expr {100.0 * (1.174 / 0.884 - 1)}]] \
        [dict get $result worst_temp 6]
} {1 85.0}
test fit-best-low {the lower code is best when it follows the shunt closer} {
    set result [lambda::fit $ends 0.003 0]
    list [dict get $result best_code] [near [dict get $result best_error_pct] 20.1]
} {5 1}
test fit-best-high {the highest code is best for a 0.60 %/C shunt} {
    set result [lambda::fit $slopes 0.006 0]
    list [dict get $result best_code] [near [dict get $result best_error_pct] 0]
} {12 1}
test fit-best-tc1 {code 3 is best for the 0.30 %/C metal shunt} {
    dict get [lambda::fit $slopes 0.003 0] best_code
} 3
test fit-best-tc2 {code 9 is best once the shunt has a tc2} {
    dict get [lambda::fit $slopes 0.003 1e-5] best_code
} 9
test fit-tie {equal codes go to the lower one} {
    dict get [lambda::fit [lambda::read_table [case tie]] 0.003 0] best_code
} 4
test fit-no-27 {a table without the 27 C row gives the same fit} {
    set with    [lambda::fit [lambda::read_table [case quad27]] 0.003 0]
    set without [lambda::fit [lambda::read_table [case quad]] 0.003 0]
    set same [expr {[dict get $with best_code] == [dict get $without best_code]}]
    foreach code {1 14} {
        set worst [dict get $with worst $code]
        if {$worst < 1.0 || ![near [dict get $without worst $code] $worst]} {
            set same 0
        }
    }
    set same
} 1
test fit-no-27-span {the fit fails when 27 C is outside the span} -body {
    lambda::fit [lambda::read_table [case no27]] 0.003 0
} -returnCodes error -match glob -result {*outside the table span*}

# -----------------------------------------------------------------------------
# Code TC
# -----------------------------------------------------------------------------

test tc-tracking {V_REF of 0.30 %/C has a TC of 0.30 %/C} {
    near [lambda::code_tc $slopes 3] 0.3
} 1
test tc-doubled {V_REF of 0.60 %/C has a TC of 0.60 %/C} {
    near [lambda::code_tc $slopes 12] 0.6
} 1
test tc-falling {V_REF falling 0.20 %/C has a TC of -0.20 %/C} {
    near [lambda::code_tc $ends 6] -0.2
} 1
test tc-flat {a flat V_REF has no TC} {
    near [lambda::code_tc $ends 5] 0
} 1

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

test cli-report {prints each code in order, then the best} {
    set lines [split [exec [info nameofexecutable] $script [case slopes] 0.006] \n]
    list [llength $lines] [lindex $lines 0] [lrange $lines end-1 end]
} {5 {code 3 worst_pct 25.1564 at_c -40 tc_pct 0.3000} {{best_code = 12} {best_error_pct = 0.0000}}}
test cli-tc2 {takes the shunt tc2 as a third argument} {
    lindex [split [exec [info nameofexecutable] $script [case slopes] 0.003 1e-5] \n] end-1
} {best_code = 9}
test cli-missing {a missing table exits 1 with a message} {
    set code [catch {exec [info nameofexecutable] $script [case none] 0.003} message options]
    list $code [lindex [dict get $options -errorcode] 0] [lindex [dict get $options -errorcode] end] \
        [string match "lambda_fit: no table *" $message]
} {1 CHILDSTATUS 1 1}
test cli-usage {a missing TC1 exits 1} {
    set code [catch {exec [info nameofexecutable] $script [case slopes]} message options]
    list $code [lindex [dict get $options -errorcode] end] [string match "usage: *" $message]
} {1 1 1}

cleanupTests
