# -----------------------------------------------------------------------------
# startup.tcl    core start-up after enable and after supply ramps
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib macro_run.tcl]
source [file join $here lib startup_figures.tcl]

# A start-up time is read on the simulator's own time points, so the step
# stays at 0.5 us here to keep that grid.
set macro::max_step 0.5u

set folder [measure::env SIGNOFF_DIR]
set temp_c [measure::env SIGNOFF_TEMP]
set vdd    [measure::env SIGNOFF_VDD]

# case: name, .param overrides, stop time, reference time (or "en")
set cases {
    step     {}                                          1.4m  en
    ramp10u  {vdd_start 0 t_en 0 t_ramp 10u}             1.4m  11e-6
    ramp1m   {vdd_start 0 t_en 0 t_ramp 1m}              2.4m  1.001e-3
}

# Each run ends one clock period after done, where the code is read. The
# closed loop after done, and any fall of ready in it, is the wake
# testbench's to show, which runs on for some 0.6 ms at the same corners.
set after_done 31e-6

set runs [startup::run_cases $folder startup_ $cases $temp_c $vdd $after_done]
foreach {name value} [startup::figures $runs] {
    measure::figure $name $value
}
