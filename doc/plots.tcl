#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# plots.tcl    datasheet plots from a sign-off run
# -----------------------------------------------------------------------------

# Usage: tclsh doc/plots.tcl [WAKE_TABLE]
# WAKE_TABLE defaults to the tt wake-up of the last sign-off run,
# build/signoff/gamutbias/spec/wake/tt/wake.dat, and the model's tables are
# taken from the same run. Needs gnuplot. Writes doc/wake_tt.png,
# doc/vref_codes.png and doc/shunt_error.png.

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
# Model: V_REF of every code, and the shunt's ratio error at the best code
# -----------------------------------------------------------------------------

source [file join $root model lambda_fit.tcl]
set model [file join [file dirname [file dirname [file dirname $wake_path]]] model]
set corners {tt slow_cold fast_hot}
foreach corner $corners {
    set vref_table($corner) [lambda::read_table [file join $model $corner model_vref.txt]]
}

set handle [open [file join $scratch vref_codes.txt] w]
foreach temp_c [dict get $vref_table(tt) temps] {
    set row [list $temp_c]
    foreach code [lsort -integer [dict get $vref_table(tt) codes]] {
        lappend row [format %.6g [expr {1e3 * [lambda::vref_at $vref_table(tt) $code $temp_c]}]]
    }
    puts $handle [join $row " "]
}
close $handle

foreach corner $corners {
    set best [dict get [lambda::fit $vref_table($corner) 0.003 0.0] best_code]
    set handle [open [file join $scratch shunt_$corner.txt] w]
    foreach temp_c [dict get $vref_table($corner) temps] error [lambda::errors $vref_table($corner) $best 0.003 0.0] {
        puts $handle "$temp_c [format %.6g $error]"
    }
    close $handle
    set best_code($corner) $best
}

set script [file join $scratch plots.gp]
set handle [open $script w]
puts $handle [string map [list @SCRATCH@ $scratch @DOC@ [file join $root doc] \
    @TT@ $best_code(tt) @SS@ $best_code(slow_cold) @FF@ $best_code(fast_hot)] {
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
set output "@DOC@/vref_codes.png"
set title "V_REF of every lambda code, Verilog-A model fitted at tt"
set xlabel "temperature (C)"
set ylabel "mV"
set autoscale y
set xrange [-40:85]
set key off
set grid
plot for [column = 2:9] "@SCRATCH@/vref_codes.txt" using 1:column with lines lc rgb "#1f5fa8", \
     for [column = 10:17] "@SCRATCH@/vref_codes.txt" using 1:column with lines lc rgb "#b8451f"
set output "@DOC@/shunt_error.png"
set title "0.30 %/C shunt read against V_REF after a 27 C gain trim, best code, model"
set ylabel "ratio error (%)"
set key top center
plot "@SCRATCH@/shunt_tt.txt" using 1:2 with lines lw 2 title "tt, code @TT@", \
     "@SCRATCH@/shunt_slow_cold.txt" using 1:2 with lines lw 2 title "slow_cold, code @SS@", \
     "@SCRATCH@/shunt_fast_hot.txt" using 1:2 with lines lw 2 title "fast_hot, code @FF@"
}]
close $handle
exec gnuplot $script
