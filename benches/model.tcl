# -----------------------------------------------------------------------------
# model.tcl    V_REF model fitted, swept over codes, checked on transistors
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib measure.tcl]
source [file join $here lib macro_run.tcl]
source [file join $here lib operating_points.tcl]
source [file join $here lib blocks.tcl]
source [file join $root model fit.tcl]
source [file join $root model lambda_fit.tcl]

set folder [measure::env SIGNOFF_DIR]
set vdd    [measure::env SIGNOFF_VDD]
set codes  {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set temps  {-40 -30 -20 -10 0 10 20 27 40 55 70 85}

# code of static.spice, at which the blocks are read
set reading_code 3

proc untrusted {message} {
    puts stderr "model: $message"
    measure::figure ratio_error_pct 100
    measure::figure vref_disagree_pct 100
    exit 0
}

# -----------------------------------------------------------------------------
# Whole analog on transistors, one settled state a temperature
# -----------------------------------------------------------------------------

set transistor [dict create]
foreach temp_c $temps {
    set name steps_[string map {- m} $temp_c]
    set run [oppoint::run $folder $name $temp_c $codes]
    set settled [dict get $run settled]
    if {![measure::core_alive [dict get $settled vptat] $temp_c]} {
        untrusted "the core is not alive after settling in $name"
    }
    dict for {code point} [dict get $run points] {
        set doubts [oppoint::doubts $point $settled $vdd]
        if {[llength $doubts]} {
            untrusted "code $code at $temp_c C is not the closed-loop point: [join $doubts {, }]"
        }
    }
    dict set transistor $temp_c [dict get $run points]
}

# -----------------------------------------------------------------------------
# Block readings
# -----------------------------------------------------------------------------

# The core's outputs and the DTMOST under its R_top load, read at the code
# of the settled state.
foreach key {vptat ip in idiv idtm vct} {
    set reading($key) {}
}
foreach temp_c $temps {
    set point [dict get $transistor $temp_c $reading_code]
    foreach key {vptat ip in idiv idtm vct} {
        lappend reading($key) [dict get $point $key]
    }
}
set feed {}
foreach current $reading(idtm) divided $reading(idiv) {
    lappend feed [expr {$current + $divided}]
}

set network [blocks::network [file join $folder network] $temps]
set slope_ratio 1.2
set dtmost_run [blocks::dtmost [file join $folder dtmost] $temps $reading(idtm) $slope_ratio]

# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

set resistor [fit::resistor $temps [dict get $network r_p_side]]
set core     [fit::core $temps $reading(vptat)]
set copy_p   [fit::copy $temps $reading(ip) $core $resistor]
set copy_n   [fit::copy $temps $reading(in) $core $resistor]
set copy_d   [fit::copy $temps $feed $core $resistor]

set slopes [fit::slope_factor $temps [dict get $dtmost_run v(vct_low)] [dict get $dtmost_run v(vct_high)] $slope_ratio]
set n_dtm  [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
set i_dtm27 [lindex $reading(idtm) [lsearch -exact $temps 27]]
set dtmost [fit::dtmost $temps $reading(vct) $reading(idtm) $n_dtm $i_dtm27]

proc at_27 {temps values} {
    return [lindex $values [lsearch -exact $temps 27]]
}

set shared [list \
    ln_ratio   [dict get $core ln_ratio] \
    xti_split  [dict get $core xti_split] \
    v_offset   [dict get $core v_offset] \
    i_p27      [dict get $copy_p i27] \
    i_n27      [dict get $copy_n i27] \
    i_d27      [dict get $copy_d i27] \
    r_p_side   [at_27 $temps [dict get $network r_p_side]] \
    r_n_side   [at_27 $temps [dict get $network r_n_side]] \
    res_tc1    [dict get $resistor tc1] \
    res_tc2    [dict get $resistor tc2] \
    vct_27     [dict get $dtmost vct_27] \
    i_dtm27    $i_dtm27 \
    vct_g0     [dict get $dtmost vct_g0] \
    vct_eta    [dict get $dtmost vct_eta] \
    n_dtm      $n_dtm]

set parameters [dict create]
foreach code $codes {
    set line [list side [expr {$code < 8 ? 1 : -1}] \
                  tap [at_27 $temps [dict get $network tap$code]] \
                  r_top [at_27 $temps [dict get $network top$code]]]
    set text {}
    foreach {key value} [concat $line $shared] {
        lappend text [format "%s=%.9g" $key $value]
    }
    dict set parameters $code [join $text " "]
}

set handle [open [file join $folder model_parameters.txt] w]
puts $handle "# Fitted at $::env(SIGNOFF_CORNER) by benches/model.tcl; largest fit residuals in %:"
puts $handle [format "# core %.4f, P chain %.4f, N chain %.4f, DTMOST feed %.4f, resistor %.4f, V_CT %.4f" \
    [dict get $core residual_pct] [dict get $copy_p residual_pct] [dict get $copy_n residual_pct] \
    [dict get $copy_d residual_pct] [dict get $resistor residual_pct] [dict get $dtmost residual_pct]]
puts $handle "# slope factor by temperature: [lmap value $slopes {format %.4f $value}]"
dict for {code text} $parameters {
    puts $handle "code$code $text"
}
close $handle

# -----------------------------------------------------------------------------
# Model over temperature and codes
# -----------------------------------------------------------------------------

set swept [blocks::model [file join $folder model] $parameters $codes]
set scale [measure::column $swept temp-sweep]

set handle [open [file join $folder model_vref.txt] w]
puts $handle "# V_REF of the model by code, V; written by benches/model.tcl"
puts $handle "temp_c [join [lmap code $codes {string cat code $code}] { }]"
set row_index 0
foreach temp_c $scale {
    set row [list [format %g $temp_c]]
    foreach code $codes {
        set p [lindex [measure::column $swept v(vrefp$code)] $row_index]
        set n [lindex [measure::column $swept v(vrefn$code)] $row_index]
        lappend row [format %.9g [expr {$p - $n}]]
    }
    puts $handle [join $row " "]
    incr row_index
}
close $handle
set model_table [lambda::read_table [file join $folder model_vref.txt]]

# The shunt's own coefficients, read back from its simulated voltage
set shunt [fit::resistor $scale [measure::column $swept v(shunt)]]
set fitted [lambda::fit $model_table [dict get $shunt tc1] [dict get $shunt tc2]]

# -----------------------------------------------------------------------------
# Model against transistors
# -----------------------------------------------------------------------------

set handle [open [file join $folder transistor_vref.txt] w]
puts $handle "# V_REF of the whole analog on transistors by code, V; written by benches/model.tcl"
puts $handle "temp_c [join [lmap code $codes {string cat code $code}] { }]"
set disagree 0.0
set worst_at ""
foreach temp_c $temps {
    set row [list $temp_c]
    foreach code $codes {
        set measured [dict get $transistor $temp_c $code vref]
        set modelled [lambda::vref_at $model_table $code $temp_c]
        set error [expr {100.0 * ($modelled / $measured - 1.0)}]
        if {abs($error) > $disagree} {
            set disagree [expr {abs($error)}]
            set worst_at "code $code at $temp_c C"
        }
        lappend row [format %.9g $measured]
    }
    puts $handle [join $row " "]
}
close $handle
puts stderr "model: worst disagreement at $worst_at"

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

measure::figure ratio_error_pct [dict get $fitted best_error_pct]
measure::figure vref_disagree_pct $disagree
measure::figure best_code [dict get $fitted best_code]
foreach code $codes {
    measure::figure tc_pct_code$code [lambda::code_tc $model_table $code]
    measure::figure vref27_mv_code$code [expr {1e3 * [lambda::vref_at $model_table $code 27]}]
}
