# -----------------------------------------------------------------------------
# ptat_ratio.tcl    V_PTAT ratio over temperature, recalibrated and held
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib macro_run.tcl]
source [file join $here lib ratio_figures.tcl]

set folder [measure::env SIGNOFF_DIR]
set vdd    [measure::env SIGNOFF_VDD]
set temperatures {-40 -10 27 55 85}

# Decision noise
# The amplifier's input noise, sized from .noise at each temperature, is
# added at its input while cal is high, one Gaussian sample every 5 us, the
# largest time step.
# Each temperature takes the sequence from another point, so the five
# calibrations see unlike noise. The sequence starts half a step off the
# 5 us grid: a noise step that fell on the en edge at 10 us left two
# breakpoints 1e-17 s apart, and ngspice stopped on too small a step.
set noise_step 5e-6

# Every run reads only vptat and the code, so the ADC's sampling switches are
# held closed (V_REF keeps its sampling capacitors) and the run ends 1 us
# after the reading's window, which closes 30 us after done. With the switches
# held, the recalibrated run at 27 C of tt sample 1 read vptat 0.4 ppm apart
# from the clocked sampler's run, in 44 % fewer time points.
set params {adc_held 1}
set after_done [expr {$ratio::read_delay + 1e-6}]
set recalibrated {}
set index 0
# The closed loop for .noise settles from power-up at the first temperature,
# and from the state settled at the one before at each other, which took a
# tenth of the CPU time of a start from power-up and gave the same densities
# to six digits (tt, no mismatch).
set start ""
foreach temp_c $temperatures {
    set tag [string map {- m} $temp_c]
    set density [macro::noise_density $folder noise_$tag $temp_c $start]
    set start [file join $folder noise_${tag}_state.txt]
    set sigma [expr {$density / sqrt(2.0 * $noise_step)}]
    measure::figure noise_nv_rthz_$tag [expr {1e9 * $density}]
    set noise [list $sigma $noise_step [expr {$noise_step / 2.0 + $index * 37e-6}]]
    set table [measure::read_table [macro::run $folder ratio_$tag $params 1.0m $temp_c $noise $after_done]]
    lappend recalibrated $temp_c [ratio::reading $table $vdd $temp_c]
    incr index
}

# Held: the code found at 27 C is forced at both ends of the range, where the
# drift of a held code is largest. With no search to run, done rises eight
# cycles after ready, and the run ends 30 us later (0.5 ms at the latest).
set code [dict get [dict get $recalibrated 27] code]
set held_folder [file join $folder held]
file mkdir $held_folder
macro::write_text [file join $held_folder hold_trim] "$code\n"
set held [list 27 [dict get $recalibrated 27]]
foreach temp_c {-40 85} {
    set name held_[string map {- m} $temp_c]
    set table [measure::read_table [macro::run $held_folder $name $params 0.5m $temp_c "" $after_done]]
    lappend held $temp_c [ratio::reading $table $vdd $temp_c]
}

foreach {name value} [ratio::figures $recalibrated $held] {
    measure::figure $name $value
}
