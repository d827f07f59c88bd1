# -----------------------------------------------------------------------------
# wake_post.tcl    figures of the wake-up testbench
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib wake_figures.tcl]

set folder [measure::env SIGNOFF_DIR]
set table  [measure::read_table [file join $folder wake.dat]]
set figures [wake::figures $table [measure::env SIGNOFF_TEMP] [measure::env SIGNOFF_VDD]]
foreach {name value} $figures {
    measure::figure $name $value
}
