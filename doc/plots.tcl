#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# plots.tcl    datasheet plots from a wake-up run and the code table
# -----------------------------------------------------------------------------

# Usage: tclsh doc/plots.tcl [WAKE_TABLE]
# WAKE_TABLE defaults to the tt wake-up of the last sign-off run,
# build/signoff/gamutbias/spec/wake/tt/wake.dat. Needs gnuplot. Writes
# doc/wake_tt.png and doc/code_table.png.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib wake_figures.tcl]

set wake_path [expr {[llength $argv] ? [lindex $argv 0] \
    : [file join $root build signoff gamutbias spec wake tt wake.dat]}]
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is not installed"
    exit 1
}
set scratch [file join $root build plots]
file mkdir $scratch

# -----------------------------------------------------------------------------
# Wake-up at tt
# -----------------------------------------------------------------------------

set table [measure::read_table $wake_path]
set times [measure::column $table time]
set handle [open [file join $scratch wake.txt] w]
foreach time $times vptat [measure::column $table v(vptat)] \
        capp [measure::column $table v(capp)] capn [measure::column $table v(capn)] \
        done [measure::column $table v(done)] ready [measure::column $table v(x1.ready)] \
        loop [measure::column $table v(x1.loop_en)] {
    puts $handle [format "%.9g %.6g %.6g %.4g %.4g %.4g" [expr {1e3 * $time}] \
        [expr {1e3 * $vptat}] [expr {1e3 * ($capp - $capn)}] $done $ready $loop]
}
close $handle

# V_REF as the ADC reads it, at the end of each sampling phase
set handle [open [file join $scratch samples.txt] w]
set capp [measure::column $table v(capp)]
set capn [measure::column $table v(capn)]
foreach edge [wake::sample_times $table 1.8] {
    set at [expr {$edge - 50e-9}]
    set vref [expr {[measure::value_at $times $capp $at] - [measure::value_at $times $capn $at]}]
    puts $handle [format "%.9g %.6g" [expr {1e3 * $at}] [expr {1e3 * $vref}]]
}
close $handle

# -----------------------------------------------------------------------------
# Code table
# -----------------------------------------------------------------------------

set handle [open [file join $root model code_table.txt] r]
set codes [open [file join $scratch codes.txt] w]
foreach line [split [read $handle] \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 6 && [string match steer* [lindex $fields 1]]} {
        puts $codes "[lindex $fields 0] [lindex $fields 4]"
    }
}
close $handle
close $codes

set script [file join $scratch plots.gp]
set handle [open $script w]
puts $handle [string map [list @SCRATCH@ $scratch @DOC@ [file join $root doc]] {
set terminal pngcairo size 800,560 font "sans,10" noenhanced
set output "@DOC@/wake_tt.png"
set multiplot layout 2,1 title "Wake-up at tt, 1.8 V, 27 C (extracted PTAT core)"
set xlabel "time (ms)"
set ylabel "mV"
set yrange [0:130]
set key bottom right
plot "@SCRATCH@/wake.txt" using 1:2 with lines title "vptat", \
     "@SCRATCH@/samples.txt" using 1:2 with points pt 7 ps 0.5 title "V_REF sampled at the end of each sampling phase"
set ylabel "V"
set yrange [-0.1:2]
set key top left
plot "@SCRATCH@/wake.txt" using 1:5 with lines title "ready", \
     "@SCRATCH@/wake.txt" using 1:($6 + 0.02) with lines title "loop_en", \
     "@SCRATCH@/wake.txt" using 1:4 with lines lw 2 title "done"
unset multiplot
set output "@DOC@/code_table.png"
set title "TC of V_REF for each lambda code, network equation at tt"
set xlabel "code (8 lam_sign + lam_mag)"
set ylabel "%/C"
set yrange [0.24:0.42]
set xrange [-0.5:15.5]
set key off
set grid
plot "@SCRATCH@/codes.txt" using 1:2 with linespoints pt 7
}]
close $handle
exec gnuplot $script
