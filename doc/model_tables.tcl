#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# model_tables.tcl    datasheet tables of the λ codes from the model
# -----------------------------------------------------------------------------

# Usage: tclsh doc/model_tables.tcl [SPEC_FOLDER]
# SPEC_FOLDER defaults to build/signoff/gamutbias/spec, which `signoff run
# signoff/gamutbias.toml` leaves behind. Reads the model bench's tables of
# each corner and renews the two generated tables of doc/datasheet.md.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model lambda_fit.tcl]
set spec [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff gamutbias spec]}]
set corners {tt slow_cold fast_hot}
set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

proc slurp {path} {
    if {![file readable $path]} {
        puts stderr "model_tables: cannot read $path"
        exit 1
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Taps at 27 C, from the fitted parameters
proc taps {path} {
    set taps [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^code(\d+) .*\mtap=(\S+)} $line -> code tap]} {
            dict set taps $code $tap
        }
    }
    return $taps
}

foreach corner $corners {
    set folder [file join $spec model $corner]
    set table($corner) [lambda::read_table [file join $folder model_vref.txt]]
    foreach code $codes {
        set tc($corner,$code) [lambda::code_tc $table($corner) $code]
    }
}
set tap_kohm [taps [file join $spec model tt model_parameters.txt]]

# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

set lines {}
lappend lines "| lam_sign | lam_mag | Side | Tap (kohm) | TC tt | TC slow_cold | TC fast_hot | V_REF tt (mV) | V_REF slow_cold (mV) | V_REF fast_hot (mV) |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|"
foreach code $codes {
    set row [list [expr {$code / 8}] [expr {$code % 8}] [expr {$code < 8 ? "P" : "N"}] \
                 [format %.1f [expr {[dict get $tap_kohm $code] / 1e3}]]]
    foreach corner $corners {
        lappend row [format %.4f $tc($corner,$code)]
    }
    foreach corner $corners {
        lappend row [format %.2f [expr {1e3 * [lambda::vref_at $table($corner) $code 27]}]]
    }
    lappend lines "| [join $row { | }] |"
}
set code_table [join $lines \n]

# -----------------------------------------------------------------------------
# A shunt midway between neighbouring codes
# -----------------------------------------------------------------------------

set order [lsort -real -index 1 [lmap code $codes {list $code $tc(tt,$code)}]]
set lines {}
lappend lines "| Codes (TC at tt, %/°C) | Shunt TC (%/°C) | Worst error tt (%) | slow_cold (%) | fast_hot (%) |"
lappend lines "|---|---|---|---|---|"
for {set index 1} {$index < [llength $order]} {incr index} {
    lassign [lindex $order [expr {$index - 1}]] low low_tc
    lassign [lindex $order $index] high high_tc
    set middle [expr {0.5 * ($low_tc + $high_tc)}]
    set row [list [format "%d (%.4f) and %d (%.4f)" $low $low_tc $high $high_tc] [format %.4f $middle]]
    foreach corner $corners {
        set fitted [lambda::fit $table($corner) [expr {$middle / 100.0}] 0.0]
        lappend row [format %.3f [dict get $fitted best_error_pct]]
    }
    lappend lines "| [join $row { | }] |"
}
set step_table [join $lines \n]

# -----------------------------------------------------------------------------
# Parameters shared by every code at tt
# -----------------------------------------------------------------------------

set units {
    ln_ratio  {1 ""}      xti_split {1 ""}       v_offset {1e6 µV}
    i_p27     {1e9 nA}    i_n27     {1e9 nA}     i_d27    {1e9 nA}
    r_p_side  {1e-3 kohm} r_n_side  {1e-3 kohm}  res_tc1  {1e6 ppm/°C}
    res_tc2   {1e6 ppm/°C²} vct_27  {1e3 mV}     i_dtm27  {1e9 nA}
    vct_g0    {1e3 mV}    vct_eta   {1 ""}       n_dtm    {1 ""}
}
set shared {}
foreach line [split [slurp [file join $spec model tt model_parameters.txt]] \n] {
    if {[regexp {^code0 (.*)$} $line -> fields]} {
        foreach field $fields {
            lassign [split $field =] key value
            if {[dict exists $units $key]} {
                dict set shared $key $value
            }
        }
    }
}
set lines {}
lappend lines "| Parameter | Value at tt | Unit |"
lappend lines "|---|---|---|"
dict for {key scale_unit} $units {
    if {![dict exists $shared $key]} {
        puts stderr "model_tables: no $key in the parameters at tt"
        exit 1
    }
    lassign $scale_unit scale unit
    lappend lines "| $key | [format %.5g [expr {$scale * [dict get $shared $key]}]] | $unit |"
}
set parameter_table [join $lines \n]

# -----------------------------------------------------------------------------
# Into the datasheet
# -----------------------------------------------------------------------------

proc replace_block {text name body} {
    set begin "<!-- $name: generated by doc/model_tables.tcl, do not edit -->"
    set end "<!-- $name end -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        puts stderr "model_tables: the datasheet has no $name block"
        exit 1
    }
    return "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$body\n[string range $text $last end]"
}

set path [file join $root doc datasheet.md]
set text [slurp $path]
set text [replace_block $text "model codes" $code_table]
set text [replace_block $text "model steps" $step_table]
set text [replace_block $text "model parameters" $parameter_table]
set handle [open $path w]
puts -nonewline $handle $text
close $handle
