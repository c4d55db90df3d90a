package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools lef_uses.tcl]
set cases [file join $root tests cases]

# COMMITTED VIEWS
test lef_uses-1 {every pin of every committed LEF has its use} -body {
    set wrong {}
    foreach path [lsort [glob [file join $root lef *.lef]]] {
        lappend wrong {*}[lef_uses::check $path]
    }
    list [llength [glob [file join $root lef *.lef]]] $wrong
} -result {7 {}}

test lef_uses-2 {the receiver's pins in order, with their uses} -body {
    lef_uses::read [file join $root lef isr_rx_lvds.lef]
} -result {inp SIGNAL inn SIGNAL out SIGNAL ibias SIGNAL vdd33 POWER vdd POWER iovss GROUND}

# CASES
test lef_uses-3 {a ground pin without its use is named} -body {
    lef_uses::check [file join $cases lef_uses_ground_missing.lef]
} -result {{iovss: no USE, GROUND expected}}

test lef_uses-4 {power and ground swapped are both named} -body {
    lef_uses::check [file join $cases lef_uses_swapped.lef]
} -result {{vdd33: USE GROUND, POWER expected} {iovss: USE POWER, GROUND expected}}

test lef_uses-5 {a garbled USE line, an unended pin and a missing file fail} -body {
    list [catch {lef_uses::read [file join $cases lef_uses_garbled.lef]} message] $message \
        [catch {lef_uses::read [file join $cases lef_uses_unended.lef]}] \
        [catch {lef_uses::read [file join $cases nothing.lef]}]
} -match glob -result {1 {*lef_uses_garbled.lef:7: unreadable USE line} 1 1}

test lef_uses-6 {the command fails on a wrong file and passes the committed ones} -body {
    set script [file join $root tools lef_uses.tcl]
    list [catch {exec tclsh $script [file join $cases lef_uses_swapped.lef] 2>@1}] \
        [catch {exec tclsh $script {*}[glob [file join $root lef *.lef]]}] \
        [catch {exec tclsh $script}]
} -result {1 0 1}

cleanupTests
