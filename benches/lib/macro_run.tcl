# -----------------------------------------------------------------------------
# macro_run.tcl    runs the whole macro from a command testbench
# -----------------------------------------------------------------------------

namespace eval macro {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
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

# Writes and runs one deck in folder. params is a dict of .param overrides,
# temp_c replaces the header's temperature when given. Returns the path of the
# recorded table; any simulator failure is an error.
proc macro::run {folder name params stop {temp_c ""}} {
    variable root
    variable saved

    set header [read_text [measure::env SIGNOFF_HEADER]]
    if {$temp_c ne ""} {
        if {![regsub -line {^\.temp\s+.*$} $header ".temp $temp_c" header]} {
            error "macro: the header sets no temperature"
        }
    }
    set netlist [read_text [measure::env SIGNOFF_NETLIST]]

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
    append deck "tran 0.5u $stop\n"
    append deck "wrdata $name.dat [join $saved { }]\n"
    append deck ".endc\n.end\n"

    file mkdir $folder
    write_text [file join $folder .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    write_text [file join $folder $name.sp] $deck
    file delete -force [file join $folder $name.dat]

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here

    set log [read_text [file join $folder $name.log]]
    if {$status || [regexp -line {^\s*Error} $log] || [regexp {simulation\(s\) aborted} $log]} {
        error "macro: ngspice failed on $name, see [file join $folder $name.log]"
    }
    set table [file join $folder $name.dat]
    if {![file exists $table]} {
        error "macro: ngspice wrote no table for $name"
    }
    return $table
}
