package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set work [file join $root build tests layout_counts]
file delete -force $work
file mkdir $work

# Runs the generator with the given counts and returns its message, or raises it.
proc generate {up down} {
    set code [catch {
        exec env ISR_UP=$up ISR_DOWN=$down ISR_BUILD=$::work \
            magic -dnull -noconsole -rcfile $::magicrc [file join $::root magic isr_esd_dual.tcl] \
            < /dev/null 2>@1
    } output]
    if {$code} {
        regexp {isr: [^\n]*} $output message
        error [expr {[info exists message] ? $message : "generator failed with no message"}]
    }
    regexp {isr_esd_dual \d+ up[^\n]*} $output summary
    return $summary
}

test counts-1 {the largest counts build in two rows} -body {
    generate 4 4
} -result {isr_esd_dual 4 up, 4 down, 80.000 x 137.500 um}

test counts-2 {five up diodes are refused} -body {
    generate 5 3
} -returnCodes error -result {isr: ISR_UP must be a count from 2 to 4, not '5'}

test counts-3 {one up diode is refused} -body {
    generate 1 3
} -returnCodes error -result {isr: ISR_UP must be a count from 2 to 4, not '1'}

test counts-4 {five down diodes are refused} -body {
    generate 4 5
} -returnCodes error -result {isr: ISR_DOWN must be a count from 2 to 4, not '5'}

test counts-5 {a garbled count is refused} -body {
    generate 4 three
} -returnCodes error -result {isr: ISR_DOWN must be a count from 2 to 4, not 'three'}

cleanupTests
