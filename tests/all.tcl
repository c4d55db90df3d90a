package require tcltest
namespace import ::tcltest::*

# runAllTests resets the counts when it ends, so keep the last running total
set ::tally {passed 0 failed 0}
proc ::tcltest::cleanupTestsHook {} {
    dict set ::tally passed $::tcltest::numTests(Passed)
    dict set ::tally failed $::tcltest::numTests(Failed)
}

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
runAllTests

puts "[dict get $::tally passed] passed, [dict get $::tally failed] failed"
exit [expr {[dict get $::tally failed] > 0}]
