# -----------------------------------------------------------------------------
# psrr.tcl    V_REF supply rejection at the closed-loop point
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib macro_run.tcl]

set folder [measure::env SIGNOFF_DIR]
set temp_c [measure::env SIGNOFF_TEMP]

# The analog blocks in their closed-loop state with their loads, the supply
# carrying the AC stimulus. The operating point starts from the state of a
# settled transient: fixed starting values failed at fast_hot on the core
# with the headroom comparator and fell back to a transient operating point
# with vptat 33 % low.
set circuit [macro::static_circuit [macro::header_at] [macro::read_text [measure::env SIGNOFF_NETLIST]] \
    "ben en_src 0 v = v(vdd)"]
macro::spiceinit $folder
lassign [macro::settled_state $folder psrr $circuit $temp_c] nodeset settled

set deck "* psrr\n$circuit$nodeset\n"
append deck ".control\nop\nlet vptat_op = v(vptat)\necho \"vptat_op = \$&vptat_op\"\n"
append deck "ac dec 20 100 100k\nlet gain = db(v(vrefp) - v(vrefn))\n"
append deck "meas ac gain_1k find gain at=1k\nmeas ac gain_10k find gain at=10k\n"
append deck "echo \"gain_1k = \$&gain_1k\"\necho \"gain_10k = \$&gain_10k\"\n.endc\n.end\n"
set log [macro::simulate $folder psrr $deck]

if {![regexp -line {^vptat_op = (\S+)} $log -> vptat] || ![measure::core_alive $vptat $temp_c]
    || abs($vptat / $settled - 1.0) > 0.01} {
    error "psrr: the core is not at its settled operating point, see [file join $folder psrr.log]"
}
if {[regexp {Transient op started} $log]} {
    error "psrr: the operating point fell back to a transient one, see [file join $folder psrr.log]"
}
foreach name {gain_1k gain_10k} {
    if {![regexp -line "^$name = (\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "psrr: no $name in [file join $folder psrr.log]"
    }
    set gain($name) $value
}
measure::figure vptat_mv [expr {1e3 * $vptat}]
measure::figure psrr_1k_db [expr {-$gain(gain_1k)}]
measure::figure psrr_10k_db [expr {-$gain(gain_10k)}]
