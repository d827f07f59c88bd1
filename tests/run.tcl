# -----------------------------------------------------------------------------
# run.tcl    runs every Tcl unit test under tests/
# -----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gamutbias_unit_[pid]]
file mkdir $scratch
configure -testdir $here -tmpdir $scratch -file test_*.tcl -singleproc 1 -verbose {error}

set passed 0
set failed 0
set skipped 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed  $numTests(Passed)
    set ::failed  $numTests(Failed)
    set ::skipped $numTests(Skipped)
}
runAllTests
file delete -force $scratch

puts "unit: $passed passed, $failed failed"
if {$failed > 0 || $skipped > 0 || $passed == 0} {
    exit 1
}
