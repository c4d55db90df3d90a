package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools arguments.tcl]

# exit code of a tool's command line
proc status {tool args} {
    set script [file join $::root tools $tool]
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        return [lindex [dict get $options -errorcode] 2]
    }
    return 0
}

test arguments-1 {options with their values, then the cells in order} -body {
    arguments::cells {--mode flat isr_bias --gds a.gds} usage {--mode --gds} {--gds}
} -result {{--mode flat --gds a.gds} isr_bias}

test arguments-2 {an unknown option, a missing value, no cell and a path for two cells end with the usage} -body {
    list [status fingers.tcl --bogus isr_bias] [status fingers.tcl isr_bias --layout] [status fingers.tcl] \
        [status fingers.tcl --layout a.spice isr_bias isr_rx_lvds] \
        [status lvs_klayout.tcl --gds a.gds isr_bias isr_rx_lvds] [status lvs_klayout.tcl --mode]
} -result {2 2 2 2 2 2}

cleanupTests
