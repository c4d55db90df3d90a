#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib prbs.tcl]

namespace eval patterns {
    variable generator tools/prbs_patterns.tcl
    # seven fill bits, 127 predictions to lock, and room for a receiver's settling
    variable length 400
    variable flip 200
}

proc patterns::cases {} {
    variable length
    variable flip
    set good [prbs::pattern $length]
    set inverted {}
    foreach bit $good {lappend inverted [expr {1 - $bit}]}
    dict create \
        prbs7_good $good \
        prbs7_flipped [lreplace $good $flip $flip [expr {1 - [lindex $good $flip]}]] \
        prbs7_inverted $inverted \
        prbs7_stuck0 [lrepeat $length 0] \
        prbs7_stuck1 [lrepeat $length 1]
}

proc patterns::write {folder} {
    variable generator
    file mkdir $folder
    dict for {name bits} [cases] {
        prbs::write_pattern [file join $folder $name.txt] $bits $generator
    }
}

if {[llength $argv] > 1} {
    puts stderr "usage: prbs_patterns.tcl ?FOLDER?"
    exit 2
}
set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join $root tests cases]}]
if {[catch {patterns::write $folder} message]} {
    puts stderr "prbs_patterns: $message"
    exit 1
}
