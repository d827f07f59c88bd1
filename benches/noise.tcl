# -----------------------------------------------------------------------------
# noise.tcl    loop noise at vptat and calibration decision noise
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib macro_run.tcl]

set folder [measure::env SIGNOFF_DIR]
set temp_c [measure::env SIGNOFF_TEMP]

# A TEST decision integrates for half a clock cycle (15.26 us), a noise
# bandwidth of 1/(2 T) = 32.8 kHz, over which the 1 kHz density is taken as
# flat. The decision noise is an estimate from .noise of a clocked circuit.
set noise [macro::noise_figures $folder noise $temp_c]
set input [dict get $noise input]
measure::figure vptat_noise_nv_rthz [expr {1e9 * [dict get $noise vptat]}]
measure::figure input_noise_nv_rthz [expr {1e9 * $input}]
measure::figure decision_noise_uv [expr {1e6 * $input * sqrt(1.0 / (2.0 * 15.26e-6))}]
