# -----------------------------------------------------------------------------
# test_netlist.tcl    first-stage search and noise insertion
# -----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib macro_run.tcl]

proc case_text {name} {
    macro::read_text [file join $::root tests cases $name]
}
set core [case_text core_first_stage.spice]

# first stage
test stage-inputs {the four input devices, with their gates} {
    dict get [macro::first_stage $core] inputs
} {{X7 inp} {X8 inp} {X9 inn} {X10 inn}}
test stage-loads {the two loads, not the feed copy on d1} {
    dict get [macro::first_stage $core] loads
} {X11 X12}
test stage-extracted {loads with drain and source swapped are found, not the feed} {
    set stage [macro::first_stage [case_text core_extracted_stage.spice]]
    list [dict get $stage inputs] [dict get $stage loads]
} {{{X3 inp} {X4 inp} {X5 inn} {X6 inn}} {X18 X57}}
test stage-no-pair {a core without its input pair is an error} {
    catch {macro::first_stage [case_text core_no_pair.spice]}
} 1
test stage-no-core {a netlist without ptat_core is an error} {
    catch {macro::first_stage ".subckt other a b\n.ends other\n"}
} 1
test stage-open-core {a ptat_core without its .ends is an error} {
    catch {macro::first_stage ".subckt ptat_core a b\nX1 a b a a sky130_fd_pr__nfet_01v8\n"}
} 1

# noise insertion
set noisy [macro::with_input_noise $core 5e-5 1e-6 0]
test noise-gates {both inp devices now take inp_noise as gate} {
    list [regexp -line {^X8 sb_i inp_noise tail vss} $noisy] [regexp -line {^X7 o1 inp_noise sb_i vss} $noisy]
} {1 1}
test noise-inn-kept {the inn side and the input switch are untouched} {
    list [regexp -line {^X9\s+d1\s+inn\s} $noisy] [regexp -line {^xsb_n\s+inp\s+cal_b} $noisy]
} {1 1}
test noise-other-subckt {a device on inp in another subcircuit is untouched} {
    regexp -line {^xm_ib a inp b b} $noisy
} 1
test noise-source {the source sits inside ptat_core and follows cal} {
    set at [string first "bdecision_noise inp_noise inp v = v(decision_noise) * u(v(cal) - v(vdd) / 2)" $noisy]
    set ends [string first ".ends ptat_core" $noisy]
    list [expr {$at > 0 && $at < $ends}] [regexp {trrandom\(2 1e-6 0 5e-5 0\)} $noisy]
} {1 1}
test noise-no-core {insertion into a netlist without ptat_core is an error} {
    catch {macro::with_input_noise ".subckt other a b\n.ends other\n" 5e-5 1e-6 0}
} 1

# closed-loop state to node set
test nodeset-lines {each node voltage becomes a .nodeset line, model nodes left out} {
    macro::nodeset_from_state "* Intermediate Transient Solution\n.ic v(vptat) = 0.1085\n.ic v(xa.xcore.x3.#dbody) = 0.2\n.ic v(xa.pg) = 4.2e-01\n"
} ".nodeset v(vptat)=0.1085\n.nodeset v(xa.pg)=4.2e-01"
test nodeset-empty {a state with no node voltage is an error} {
    catch {macro::nodeset_from_state "* Circuit: none\n"}
} 1
test nodeset-garbled {a garbled line is an error, not skipped} {
    catch {macro::nodeset_from_state ".ic v(vptat) = \n.ic v(xa.pg) = 0.42\n"}
} 1

# power-up settle
test ramp-supply {the static supply rises from 0 V and keeps its AC stimulus} {
    set ramped [macro::supply_ramp "xa vdd 0 a\nvsupply vdd 0 dc {vdd} ac 1\nvtail t 0 0.5\n"]
    list [regexp -line {^vsupply vdd 0 dc \{vdd\} ac 1 pwl\(0 0 1u 0 11u \{vdd\}\)$} $ramped] \
        [regexp -line {^vtail t 0 0.5$} $ramped]
} {1 1}
test ramp-no-supply {a circuit without the static supply line is an error} {
    catch {macro::supply_ramp "xa vdd 0 a\nvsupply vdd 0 {vdd}\n"}
} 1

cleanupTests
