# -----------------------------------------------------------------------------
# ptat_ratio.tcl    V_PTAT ratio over temperature, recalibrated and held
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib measure.tcl]
source [file join $here lib macro_run.tcl]
source [file join $here lib ratio_figures.tcl]

set folder [measure::env SIGNOFF_DIR]
set vdd    [measure::env SIGNOFF_VDD]
set temperatures {-40 -10 27 55 85}

# Each temperature wakes the macro afresh, so the loop calibrates there.
set recalibrated {}
foreach temp_c $temperatures {
    set name ratio_[string map {- m} $temp_c]
    set table [measure::read_table [macro::run $folder $name {} 1.0m $temp_c]]
    lappend recalibrated $temp_c [ratio::reading $table $vdd $temp_c]
}

# Held: the code found at 27 C is forced at both ends of the range, where the
# drift of a held code is largest.
set code [dict get [dict get $recalibrated 27] code]
set held_folder [file join $folder held]
file mkdir $held_folder
macro::write_text [file join $held_folder hold_trim] "$code\n"
set held [list 27 [dict get $recalibrated 27]]
foreach temp_c {-40 85} {
    set name held_[string map {- m} $temp_c]
    set table [measure::read_table [macro::run $held_folder $name {} 1.0m $temp_c]]
    lappend held $temp_c [ratio::reading $table $vdd $temp_c]
}

foreach {name value} [ratio::figures $recalibrated $held] {
    measure::figure $name $value
}
