package require tcltest

# every test that runs, by name
set ::ran {}
rename ::tcltest::test ::tcltest::test_unrecorded
proc ::tcltest::test {name args} {
    lappend ::ran $name
    uplevel 1 [list ::tcltest::test_unrecorded $name {*}$args]
}
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

# LISTED MISSES
# tests/misses names each test that fails today, with its reason. Such a
# test still runs and is reported, and fails the suite only once it passes,
# so that its line is removed.
proc read_misses {path} {
    set misses [dict create]
    if {[catch {open $path} channel]} {error "all.tcl: cannot read $path"}
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $channel
            error "all.tcl: $path:$number: a miss needs a test name and a reason"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}
set misses [read_misses [file join $here misses]]

# runAllTests resets the counts when it ends, so keep the last running total
set ::tally {passed 0 failed 0}
proc ::tcltest::cleanupTestsHook {} {
    dict set ::tally passed $::tcltest::numTests(Passed)
    dict set ::tally failed $::tcltest::numTests(Failed)
}

# tcltest names a failed test only in its output, which goes to a file here
# and is copied to stdout.
set log [file join [file dirname $here] build tests all.out]
file mkdir [file dirname $log]
file delete $log
configure -testdir $here -singleproc 1 -outfile $log {*}$argv
runAllTests
set channel [open $log]
set output [read $channel]
close $channel
puts -nonewline $output

set failed [lsort -unique [lmap {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {set name}]]
set listed {}
set unlisted {}
foreach name $failed {
    if {[dict exists $misses $name]} {lappend listed $name} else {lappend unlisted $name}
}
set mended {}
dict for {name reason} $misses {
    if {$name in $::ran && $name ni $failed} {lappend mended $name}
}
# a test file that stops on an error has run only part of its tests
set broken [regexp -all -inline -line {^Test file error: .*$} $output]

foreach name $listed {puts "listed miss $name: [dict get $misses $name]"}
foreach name $mended {puts "listed miss $name passes now: remove its line from tests/misses"}

puts "[dict get $::tally passed] passed, [dict get $::tally failed] failed ([llength $listed] listed misses)"
foreach line $broken {puts $line}
exit [expr {[llength $unlisted] > 0 || [llength $mended] > 0 || [llength $broken] > 0}]
