#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# logic_reset.tcl    controller reset test from X state in Icarus
# -----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "logic_reset: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
set sources [list $root/rtl/gamutbias_ctrl.sv $root/tests/logic/gamutbias_ctrl_reset_tb.sv]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work $root/build/logic_reset
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
foreach source $sources {
    if {![file readable $source]} { fail "missing $source" }
}
file mkdir $work

# compile and run
if {[catch {exec iverilog -g2012 -o $work/logic_reset.vvp {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $work/logic_reset.vvp 2>@1} log]} {
    fail "vvp: $log"
}

if {![regexp -line {^unknown_outputs = (\d+)$} $log -> unknown]} {
    fail "no result in the simulation log"
}
puts "unknown_outputs = $unknown"
