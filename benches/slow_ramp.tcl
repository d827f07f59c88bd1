# -----------------------------------------------------------------------------
# slow_ramp.tcl    calibration under a 20 ms supply ramp with en high
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib macro_run.tcl]
source [file join $here lib startup_figures.tcl]

set folder [measure::env SIGNOFF_DIR]
set temp_c [measure::env SIGNOFF_TEMP]
set vdd    [measure::env SIGNOFF_VDD]

# The code found while the supply creeps up must equal the en-step code
# within 1 LSB, which fails when ready rises before the loop regulates.
# The bench reads only the code, vptat and the supply at ready, so the ADC's
# sampling switches are held closed (V_REF keeps its sampling capacitors);
# both runs still go on to the end, so that a restart after done would show.
set cases {
    step     {adc_held 1}                                   1.4m   en
    ramp20m  {vdd_start 0 t_en 0 t_ramp 20m adc_held 1}     21.4m  20.001e-3
}

set runs [startup::run_cases $folder slow_ $cases $temp_c $vdd]

set step [dict get $runs step]
set ramp [dict get $runs ramp20m]
measure::figure code_step [dict get $step code]
measure::figure code_ramp20m [dict get $ramp code]
if {[dict get $ramp ready_vdd] ne ""} {
    measure::figure ready_vdd_ramp20m_v [dict get $ramp ready_vdd]
}
if {[dict get $step code] < 0 || [dict get $ramp code] < 0 || ![dict get $ramp order_ok]} {
    measure::figure code_error_lsb 64
} else {
    measure::figure code_error_lsb [expr {abs([dict get $ramp code] - [dict get $step code])}]
}
