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

# The closed loop for .noise settles from power-up at the first temperature,
# and from the state settled at the one before at each other, which gave the
# same densities to six digits (tt, no mismatch) in a third of the CPU time.
# Operating points started straight from the state of the temperature before,
# with no transient, found another point at -10 C, 0.08 % lower in vptat.
set start ""
set noise {}
set index 0
foreach temp_c $temperatures {
    set tag [string map {- m} $temp_c]
    set density [macro::noise_density $folder noise_$tag $temp_c $start]
    set start [file join $folder noise_${tag}_state.txt]
    set sigma [expr {$density / sqrt(2.0 * $noise_step)}]
    measure::figure noise_nv_rthz_$tag [expr {1e9 * $density}]
    dict set noise $temp_c [list $sigma $noise_step [expr {$noise_step / 2.0 + $index * 37e-6}]]
    incr index
}

# Held: the code found at 27 C is forced at both ends of the range, where the
# drift of a held code is largest. The runs at -40 and 85 C hold it from the
# second clock edge after done (61 us) and read it over the 10 us that end
# three periods later, so each of them gives its recalibrated and its held
# reading. Against runs that held the code from power-up, the held vptat
# read 0.5 ppm apart at tt without mismatch, and up to 21 ppm apart in the
# slow_cold samples whose code found at -40 or 85 C lay one to three steps
# from the held one, from which the loop was still settling.
set held_delay 153e-6
set held_folder [file join $folder held]
file mkdir $held_folder

foreach temp_c {27 -10 55 -40 85} {
    set tag [string map {- m} $temp_c]
    if {$temp_c in {-40 85}} {
        lassign [list $held_folder 1.2m [expr {$held_delay + 1e-6}]] run_folder stop end
    } else {
        lassign [list $folder 1.0m $after_done] run_folder stop end
    }
    set table [measure::read_table \
        [macro::run $run_folder ratio_$tag $params $stop $temp_c [dict get $noise $temp_c] $end]]
    set found($temp_c) [ratio::reading $table $vdd $temp_c]
    if {$temp_c == 27} {
        macro::write_text [file join $held_folder hold_after_done] "[dict get $found(27) code]\n"
    } elseif {$temp_c in {-40 85}} {
        set kept($temp_c) [ratio::reading $table $vdd $temp_c $held_delay]
    }
}

set recalibrated {}
foreach temp_c $temperatures {
    lappend recalibrated $temp_c $found($temp_c)
}
set held [list 27 $found(27) -40 $kept(-40) 85 $kept(85)]
foreach {name value} [ratio::figures $recalibrated $held] {
    measure::figure $name $value
}
