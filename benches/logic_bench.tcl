#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# logic_bench.tcl    controller self-checking testbench in Icarus
# -----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
set sources [list $root/rtl/gamutbias_ctrl.sv $root/tests/logic/gamutbias_ctrl_tb.sv]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work $root/build/logic_bench
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
foreach source $sources {
    if {![file readable $source]} { fail "missing $source" }
}
file mkdir $work

# compile and run
if {[catch {exec iverilog -g2012 -o $work/logic_bench.vvp {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $work/logic_bench.vvp 2>@1} log]} {
    fail "vvp: $log"
}

# figures
if {![regexp -line {^failures = (\d+)$} $log -> failures] ||
    ![regexp -line {^checks = (\d+)$} $log -> checks]} {
    fail "no result in the simulation log"
}
foreach line [split $log \n] {
    if {[string match FAIL* $line]} { puts stderr $line }
}

# a run that checked nothing is a failure
if {$checks == 0 && $failures == 0} { set failures 1 }
puts "failures = $failures"
puts "checks = $checks"
