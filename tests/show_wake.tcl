# -----------------------------------------------------------------------------
# show_wake.tcl    summary of the typical wake-up for the main job
# -----------------------------------------------------------------------------

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/show_wake.tcl OUTPUT_OF_SIGNOFF_SIM"
    exit 2
}
set handle [open [lindex $argv 0] r]
set text [read $handle]
close $handle

if {![regexp -line {^wake tt: (.*)$} $text -> line]} {
    puts stderr "show_wake: no wake figures at tt in [lindex $argv 0]"
    exit 1
}
foreach item [split $line ,] {
    if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {
        set figure($name) $value
    }
}

set rows {
    vref_mv       "V_REF at the 0.30 %/C code"  mV
    ccia_na       "ibias_ccia"                   nA
    int_na        "ibias_int"                    nA
    trim_code     "trim code found"              {}
    residue_uv    "offset left by the calibration" uV
    step_31_32_uv "closed-loop step, 31 to 32"   uV
    done_us       "enable to done"               us
    ready_us      "enable to done, V_REF settled" us
    idd_ua        "supply current, less outputs"  uA
}
# signoff names the blocks that it simulated from their schematics; the
# others ran from their extracted layouts.
if {![regexp -line {^Not a sign-off\.(.*)$} $text -> note]} {
    puts stderr "show_wake: signoff's closing note is missing in [lindex $argv 0]"
    exit 1
}
if {[regexp {Schematic of ([^;]+);} $note -> schematic]} {
    set source "schematic of [string trim $schematic]; the drawn blocks extracted"
} else {
    set source "every block from its extracted layout"
}
puts "\nWake-up at tt, 1.8 V, 27 C, no mismatch sample ($source)"
set missing 0
foreach {name label unit} $rows {
    if {![info exists figure($name)]} {
        puts [format "  %-32s missing" $label]
        set missing 1
        continue
    }
    puts [format "  %-32s %10s %s" $label $figure($name) $unit]
}
exit $missing
