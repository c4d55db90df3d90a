package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python"}]
set script [file join $root tools edge_bars.py]

proc spec_edge_rows {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set inside 0
    foreach line $lines {
        if {[string match "#*" $line]} {
            set inside [expr {$line eq "### Edge bars below Metal2"}]
            continue
        }
        if {$inside && [string match "| *" $line] && ![string match "| Layer |*" $line]} {
            lappend rows $line
        }
    }
    return $rows
}

proc edge_bars {args} {
    exec $::python $::script {*}$args 2>@1
}

test edge-1 {the spec's edge bars equal what the kit's GDS gives} -body {
    expr {[spec_edge_rows [file join $root doc spec.md]] eq [split [edge_bars] \n]}
} -result 1

test edge-2 {the NWell bar overhangs by 0.62 um and pSD by 0.18 um} -body {
    set bars [split [edge_bars] \n]
    list [lsearch -inline -glob $bars "| NWell | y 5.380*"] [lsearch -inline -glob $bars "| pSD | y 64.820*"]
} -result {{| NWell | y 5.380 to 61.620 | 0.620 um |} {| pSD | y 64.820 to 89.740 | 0.180 um |}}

test edge-3 {a missing GDS fails} -body {
    edge_bars --gds [file join $root tests cases no_such.gds]
} -returnCodes error -match glob -result "*cannot read GDS*"

test edge-4 {a garbled GDS fails} -body {
    edge_bars --gds [file join $root tests cases garbled_stream.txt]
} -returnCodes error -match glob -result "*unreadable GDS*"

test edge-5 {an unknown kit fails} -body {
    edge_bars --kit nokit
} -returnCodes error -match glob -result "*unknown kit 'nokit'*"

cleanupTests
