# -----------------------------------------------------------------------------
# macro_run.tcl    runs the whole macro from a command testbench
# -----------------------------------------------------------------------------

namespace eval macro {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable max_step 5u
    variable saved {v(en) v(done) v(x1.ready) v(x1.loop_en) v(phs) v(vdd)
        v(capp) v(capn) v(vptat) i(vsupply) i(vccia) i(vint)
        v(x1.xanalog.xcore.inp) v(x1.xanalog.xcore.inn)
        v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)}
}

proc macro::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc macro::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The sign-off header, at temp_c when given.
proc macro::header_at {{temp_c ""}} {
    set header [read_text [measure::env SIGNOFF_HEADER]]
    if {$temp_c ne "" && ![regsub -line {^\.temp\s+.*$} $header ".temp $temp_c" header]} {
        error "macro: the header sets no temperature"
    }
    return $header
}

# The run folder's own start-up file, one thread and the kit's behaviour,
# with any further lines.
proc macro::spiceinit {folder {extra ""}} {
    file mkdir $folder
    set lines "set num_threads=1\n"
    if {$extra ne ""} {
        append lines "$extra\n"
    }
    append lines "set ng_nomodcheck\nset ngbehavior=hsa\n"
    write_text [file join $folder .spiceinit] $lines
}

# Writes deck as name.sp in folder, runs it and returns the log. Any exit
# status, error line or aborted analysis is an error.
proc macro::simulate {folder name deck} {
    file mkdir $folder
    write_text [file join $folder $name.sp] $deck
    set here [pwd]
    cd $folder
    set status [catch {exec stdbuf -oL ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set log [read_text [file join $folder $name.log]]
    if {$status || [regexp -line {^\s*Error} $log] || [regexp {simulation\(s\) aborted} $log]} {
        error "macro: ngspice failed on $name, see [file join $folder $name.log]"
    }
    return $log
}

# -----------------------------------------------------------------------------
# The core's loop amplifier in the bench's copy of the netlist
# -----------------------------------------------------------------------------

# Lines of the ptat_core subcircuit, joined where a line continues.
proc macro::core_lines {netlist} {
    set inside 0
    set lines {}
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\s*\.subckt\s+ptat_core\s} $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            return $lines
        }
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    error "macro: the netlist has no complete ptat_core subcircuit"
}

# Instance names of the amplifier's first stage, found by their nets so
# that schematic and extracted netlists alike serve: the input devices have
# their gate on inp or inn, the loads are pfets with their gate on d1 and
# their drain on d1 or o1. An extracted netlist may name a device's drain
# and source either way round.
proc macro::first_stage {netlist} {
    set inputs {}
    set loads {}
    foreach line [core_lines $netlist] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 6 || ![string match -nocase x* [lindex $fields 0]]} {
            continue
        }
        lassign $fields name drain gate source body model
        if {[string match -nocase *nfet_01v8 $model] && $gate in {inp inn}} {
            lappend inputs [list $name $gate]
        } elseif {[string match -nocase *pfet_01v8 $model] && $gate eq "d1"
                  && ($drain in {d1 o1} || $source in {d1 o1})} {
            lappend loads $name
        }
    }
    if {[llength $inputs] < 2 || [llength $loads] < 2} {
        error "macro: no first stage found in ptat_core (inputs: $inputs, loads: $loads)"
    }
    return [list inputs $inputs loads $loads]
}

# The netlist with a noise source in series with the amplifier's inp side,
# live only while cal is high (the TEST cycles): sigma in volts, one Gaussian
# sample each step seconds, offset by delay.
proc macro::with_input_noise {netlist sigma step delay} {
    set stage [first_stage $netlist]
    set names {}
    foreach input [dict get $stage inputs] {
        lassign $input name gate
        if {$gate eq "inp"} {
            lappend names [string tolower $name]
        }
    }
    set out {}
    set inside 0
    foreach line [split $netlist \n] {
        if {[regexp -nocase {^\s*\.subckt\s+ptat_core\s} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            lappend out "vdecision_noise decision_noise vss trrandom(2 $step $delay $sigma 0)"
            lappend out "bdecision_noise inp_noise inp v = v(decision_noise) * u(v(cal) - v(vdd) / 2)"
            set inside 0
        } elseif {$inside} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] >= 3 && [string tolower [lindex $fields 0]] in $names} {
                set line [join [lreplace $fields 2 2 inp_noise] " "]
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

# Writes and runs one deck in folder. params is a dict of .param overrides,
# temp_c replaces the header's temperature when given, and noise, when given,
# is {sigma step delay} for with_input_noise. after_done, when given, ends the
# run that many seconds after done rises instead of at stop; a run in which
# done never rises still goes on to stop. Returns the path of the recorded
# table; any simulator failure is an error.
proc macro::run {folder name params stop {temp_c ""} {noise ""} {after_done ""}} {
    variable root
    variable saved
    variable max_step

    set header [header_at $temp_c]
    set netlist [read_text [measure::env SIGNOFF_NETLIST]]
    if {$noise ne ""} {
        set netlist [with_input_noise $netlist {*}$noise]
    }

    set deck "* $name\n$header\n$netlist\n"
    append deck ".include [file join $root cells gamutbias.spice]\n"
    append deck ".include [file join $root benches lib fixture.spice]\n"
    append deck ".include [file join $root benches lib stimulus.spice]\n"
    append deck ".model ctrl_logic d_cosim(simulation=\"[file join $root build cosim gamutbias_ctrl_cosim.so]\")\n"
    dict for {key value} $params {
        append deck ".param $key = $value\n"
    }
    append deck ".save [join $saved { }]\n"
    append deck ".control\n"
    append deck "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    if {$after_done eq ""} {
        append deck "tran 0.5u $stop 0 $max_step\n"
    } else {
        # The first stop pauses the run where done crosses half the supply;
        # it is deleted, and the run resumes to its new end.
        set half [expr {[measure::env SIGNOFF_VDD] / 2.0}]
        append deck "stop when v(done) > $half\n"
        append deck "tran 0.5u $stop 0 $max_step\n"
        append deck "let t_paused = time\[length(time) - 1\]\n"
        append deck "if t_paused < $stop\n"
        append deck "let t_end = t_paused + $after_done\n"
        append deck "delete all\nstop when time > \$&t_end\nresume\n"
        append deck "end\n"
    }
    append deck "wrdata $name.dat [join $saved { }]\n"
    append deck ".endc\n.end\n"

    file mkdir $folder
    spiceinit $folder "set xtrtol=7\nset norefvalue"
    file delete -force [file join $folder $name.dat]
    simulate $folder $name $deck
    set table [file join $folder $name.dat]
    if {![file exists $table]} {
        error "macro: ngspice wrote no table for $name"
    }
    return $table
}

# -----------------------------------------------------------------------------
# Input-referred noise density of the loop amplifier
# -----------------------------------------------------------------------------

# .noise of the whole analog in its closed-loop state at temp_c. The first
# stage's own contributions at 1 kHz, halved because an input offset moves
# vptat by R2/R1 = 2 inside the loop, give the density in V/sqrt(Hz). The
# 1 kHz density includes some flicker noise and is taken as flat over the
# decisions' bandwidth.
proc macro::noise_density {folder name temp_c {start ""}} {
    return [dict get [noise_figures $folder $name $temp_c $start] input]
}

# .nodeset lines from a state file that ngspice's wrnodev wrote (.ic lines).
# Internal nodes of the device models, named with '#', are left out.
proc macro::nodeset_from_state {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*.*)?$} $line]} {
            continue
        }
        if {![regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$} $line -> node value]
            || ![string is double -strict $value]} {
            error "macro: unreadable line in a state file: $line"
        }
        if {[string first # $node] < 0} {
            lappend lines ".nodeset v($node)=$value"
        }
    }
    if {![llength $lines]} {
        error "macro: the state file holds no node voltage"
    }
    return [join $lines \n]
}

# The analog blocks held in their closed-loop state with their loads, as
# text for a deck. enable is the line that drives en_src.
proc macro::static_circuit {header netlist enable} {
    variable root

    set circuit "$header\n$netlist\n"
    append circuit ".include [file join $root cells gamutbias.spice]\n"
    append circuit ".include [file join $root benches lib fixture.spice]\n"
    append circuit "vsupply vdd 0 dc {vdd} ac 1\n"
    append circuit ".include [file join $root benches lib static.spice]\n"
    append circuit "$enable\n"
    append circuit "vtail ota_vg_src 0 0.5\nxvg ota_vg ota_vg_src drive\n"
    append circuit "xtailc 0 ibias_ccia ota_vg ota_tail\nxtaili 0 ibias_int ota_vg ota_tail\n"
    return $circuit
}

# The operating point starts from the state that the closed loop reaches in
# a transient from power-up. The static operating point of the extracted
# core failed at some samples and fell back to a transient one with the core
# half dead. Returns the .nodeset lines of the settled state, vptat at the
# end of the transient and the state file; a dead core or a missing state is
# an error.
#
# start, when given, is the state file of a settled run of the same circuit
# at another temperature: the transient then starts from that state (.ic)
# instead of from power-up, and settles in a fraction of the time points.
proc macro::settled_state {folder name circuit temp_c {start ""}} {
    if {$start ne ""} {
        set settle "* ${name}_settle\n$circuit"
        append settle "[string map {.nodeset .ic} [nodeset_from_state [read_text $start]]]\n"
    } else {
        set settle "* ${name}_settle\n[supply_ramp $circuit]"
    }
    append settle ".control\ntran 0.5u 400u 0 5u\nlet vptat_end = v(vptat)\[length(v(vptat)) - 1\]\n"
    append settle "echo \"vptat_settled = \$&vptat_end\"\nwrnodev ${name}_state.txt\n.endc\n.end\n"
    file delete -force [file join $folder ${name}_state.txt]
    set log [simulate $folder ${name}_settle $settle]
    if {![regexp -line {^vptat_settled = (\S+)} $log -> settled]
        || ![file exists [file join $folder ${name}_state.txt]]} {
        error "macro: the closed loop did not settle in ${name}_settle, see [file join $folder ${name}_settle.log]"
    }
    if {![measure::core_alive $settled $temp_c]} {
        error "macro: the core is not alive after ${name}_settle, see [file join $folder ${name}_settle.log]"
    }
    return [list [nodeset_from_state [read_text [file join $folder ${name}_state.txt]]] $settled \
        [file join $folder ${name}_state.txt]]
}

# The circuit with its supply rising from 0 V over 10 us, for a transient
# from power-up. With the supply at its full value from the start, the
# operating point at t = 0 failed gmin and source stepping and took
# 12 s of CPU in a transient operating point, nine tenths of the settle.
proc macro::supply_ramp {circuit} {
    set ramp "vsupply vdd 0 dc {vdd} ac 1 pwl(0 0 1u 0 11u {vdd})"
    if {[regsub -line {^vsupply vdd 0 dc \{vdd\} ac 1$} $circuit $ramp circuit] != 1} {
        error "macro: the static circuit has no supply line to ramp"
    }
    return $circuit
}

# Both densities at 1 kHz in V/sqrt(Hz): input, the amplifier's referred to
# its input as above, and vptat, the whole noise at vptat.
proc macro::noise_figures {folder name temp_c {start ""}} {
    set header [header_at $temp_c]
    set netlist [read_text [measure::env SIGNOFF_NETLIST]]
    set stage [first_stage $netlist]
    set devices {}
    foreach input [dict get $stage inputs] {
        lappend devices "[string tolower [lindex $input 0]].msky130_fd_pr__nfet_01v8"
    }
    foreach load [dict get $stage loads] {
        lappend devices "[string tolower $load].msky130_fd_pr__pfet_01v8"
    }

    set circuit [static_circuit $header $netlist "ben en_src 0 v = v(vdd)"]

    file mkdir $folder
    spiceinit $folder
    lassign [settled_state $folder $name $circuit $temp_c $start] nodeset settled state

    set deck "* $name\n$circuit$nodeset\n"
    append deck ".control\nop\nlet vptat_op = v(vptat)\necho \"vptat_op = \$&vptat_op\"\n"
    append deck "noise v(vptat) vsupply dec 20 10 100k 1\nsetplot noise1\n"
    append deck "let first = 0 * onoise_spectrum\n"
    foreach device $devices {
        append deck "let first = first + (onoise.m.xa.xcore.$device)^2\n"
    }
    append deck "let density = sqrt(first\[40\]) / 2\nlet f_check = frequency\[40\]\n"
    append deck "let vptat_density = onoise_spectrum\[40\]\n"
    append deck "echo \"noise_density = \$&density at \$&f_check\"\n"
    append deck "echo \"vptat_density = \$&vptat_density\"\n.endc\n.end\n"

    set log [simulate $folder $name $deck]
    if {![regexp -line {^noise_density = (\S+) at (\S+)} $log -> density frequency]} {
        error "macro: no noise density from $name, see [file join $folder $name.log]"
    }
    if {![regexp -line {^vptat_op = (\S+)} $log -> vptat] || ![measure::core_alive $vptat $temp_c]
        || abs($vptat / $settled - 1.0) > 0.01} {
        error "macro: the core is not at its operating point in $name, see [file join $folder $name.log]"
    }
    if {abs($frequency / 1000.0 - 1.0) > 1e-3 || !($density > 1e-9 && $density < 1e-5)} {
        error "macro: noise density $density at $frequency Hz from $name is not believable"
    }
    if {![regexp -line {^vptat_density = (\S+)} $log -> vptat_density]
        || !($vptat_density > 1e-9 && $vptat_density < 1e-5)} {
        error "macro: no believable vptat noise density from $name, see [file join $folder $name.log]"
    }
    return [dict create input $density vptat $vptat_density]
}
