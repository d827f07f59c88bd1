#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# run.tcl    controller through the stock flow, slack, violations and power
# -----------------------------------------------------------------------------

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/flow

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
foreach tool {make openroad yosys iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool not found" }
}
foreach source {rtl/gamutbias_ctrl.sv flow/config.mk flow/constraint.sdc
                flow/gamutbias_ctrl_power_tb.v flow/power_figures.tcl} {
    if {![file readable $root/$source]} { fail "missing $source" }
}
source $root/flow/power_figures.tcl

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

foreach folder {logs objects reports results} {
    file delete -force $work/$folder
}
file mkdir $work
cd $work

set env(PROJECT_ROOT) $root
# Yosys's abc hangs with a long TMPDIR
set env(TMPDIR) /tmp
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]

if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
                 NUM_CORES=$cores >& $work/flow.log}]} {
    fail "the flow stopped, see build/flow/flow.log"
}

set results $work/results/sky130hd/gamutbias_ctrl/base
set reports $work/reports/sky130hd/gamutbias_ctrl/base
foreach file [list $results/6_final.odb $results/6_final.sdc $results/6_final.spef \
                  $reports/5_route_drc.rpt] {
    if {![file readable $file]} { fail "missing [file tail $file]" }
}

# -----------------------------------------------------------------------------
# Timing at both corners, with the SDC's derate
# -----------------------------------------------------------------------------

set lib $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set script [open $work/signoff_sta.tcl w]
puts $script [subst -nocommands {
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
    puts "setup \$corner [worst_slack -max -corner \$corner]"
    puts "hold \$corner [worst_slack -min -corner \$corner]"
}
check_antennas
}]
close $script

if {[catch {exec openroad -exit -no_init -no_splash $work/signoff_sta.tcl 2>@1} log]} {
    fail "openroad: $log"
}
set channel [open $work/signoff_sta.log w]
puts $channel $log
close $channel

set setup {}
set hold {}
foreach {-> kind corner slack} [regexp -all -inline -line {^(setup|hold) (slow|fast) (\S+)$} $log] {
    if {![string is double -strict $slack]} { fail "no $kind slack at $corner" }
    lappend $kind $slack
}
if {[llength $setup] != 2 || [llength $hold] != 2} { fail "slack missing, see build/flow/signoff_sta.log" }
if {![regexp {Found (\d+) net violations} $log -> antenna_nets] ||
    ![regexp {Found (\d+) pin violations} $log -> antenna_pins]} {
    fail "no antenna check in build/flow/signoff_sta.log"
}

# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------

set channel [open $reports/5_route_drc.rpt]
set drc [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel

# -----------------------------------------------------------------------------
# Power through one wake-up, at typical
# -----------------------------------------------------------------------------

set power $work/power
set models $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set typical $lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set target 37
# two synchroniser cycles and 27 with the re-test, counted from ready
set wake_cycles 29

foreach file [list $models/primitives.v $models/sky130_fd_sc_hd.v $results/6_final.v $typical] {
    if {![file readable $file]} { fail "missing $file" }
}
file delete -force $power
file mkdir $power

# FUNCTIONAL leaves out the cells' specify blocks, and the unit delay keeps
# the gate outputs of one clock edge in order.
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $power/power_tb.vvp \
                $models/primitives.v $models/sky130_fd_sc_hd.v $results/6_final.v \
                $root/flow/gamutbias_ctrl_power_tb.v 2>@1} message]} {
    fail "iverilog: $message"
}

# read_vcd averages over the whole file, so each window is its own run
foreach window {wake idle} {
    if {[catch {exec vvp -n $power/power_tb.vvp +window=$window +vcd=$power/$window.vcd \
                     +target=$target 2>@1} log]} {
        fail "vvp: $log"
    }
    if {![regexp -line {^code = (\d+)$} $log -> code] ||
        ![regexp -line {^wake_cycles = (\d+)$} $log -> cycles] ||
        ![regexp -line "^window = $window\$" $log]} {
        fail "the $window run of the routed netlist stopped: $log"
    }
    if {$code != $target || $cycles != $wake_cycles} {
        fail "routed netlist found code $code in $cycles cycles, not $target in $wake_cycles"
    }
    if {![file readable $power/$window.vcd]} { fail "no $window.vcd" }

    set script [open $power/$window.tcl w]
    puts $script [subst -nocommands {
read_liberty $typical
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
read_vcd -scope gamutbias_ctrl_power_tb/dut $power/$window.vcd
report_activity_annotation > $power/${window}_activity.rpt
report_power -digits 4 > $power/${window}_power.rpt
}]
    close $script
    if {[catch {exec openroad -exit -no_init -no_splash $power/$window.tcl 2>@1} log]} {
        fail "openroad: $log"
    }
    set channel [open $power/$window.log w]
    puts $channel $log
    close $channel

    # a VCD window that misses its clock period is a wrong window
    if {[regexp {STA-(1450|1452|1453)} $log]} {
        fail "read_vcd warned, see build/flow/power/$window.log"
    }
    foreach kind {activity power} {
        if {![file readable $power/${window}_$kind.rpt]} { fail "no ${window}_$kind.rpt" }
        set channel [open $power/${window}_$kind.rpt]
        set power_reports($window,$kind) [read $channel]
        close $channel
    }
    if {[catch {power::annotated $log $power_reports($window,activity)} message]} {
        fail "$window window: $message"
    }
}

if {[catch {power::figures $power_reports(wake,power) $power_reports(idle,power)} figures]} {
    fail "power report: $figures"
}

# sta gives slack in the Liberty time unit, ns for this kit
puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
puts "route_violations = [expr {$drc + $antenna_nets + $antenna_pins}]"
puts "wake_power_nw = [format %.2f [dict get $figures wake_power_nw]]"
puts "idle_power_nw = [format %.2f [dict get $figures idle_power_nw]]"
