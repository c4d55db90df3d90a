package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python"}]
set cases [file join $root tests cases]
set work [file join $root build tests pulse_paths]
file delete -force $work
file mkdir $work

proc layout {kind} {
    set path [file join $::work $kind.gds]
    exec $::python [file join $::root tests lib paths_cases.py] $kind $path
    return $path
}

# Runs the script and returns {report netlist}, or raises its message.
proc paths {gds cell pins netlist args} {
    set out [file join $::work $cell.spice]
    file delete $out
    if {[catch {
        exec $::python [file join $::root tools pulse_paths.py] $gds $cell --pins $pins \
            --netlist $netlist --out $out {*}$args 2>@1
    } output]} {
        regexp {pulse_paths: [^\n]*} $output message
        error [expr {[info exists message] ? $message : "pulse_paths failed: $output"}]
    }
    set channel [open $out]
    set text [read $channel]
    close $channel
    return [list $output $text]
}

proc resistance {netlist a b} {
    foreach line [split $netlist \n] {
        if {[llength $line] == 4 && [string match R* [lindex $line 0]] &&
            [lsort [lrange $line 1 2]] eq [lsort [list $a $b]]} {
            return [lindex $line 3]
        }
    }
    error "no resistor between $a and $b"
}

# HAND VALUES
# 48 um of Metal2, 1 um wide, between the pin and the device: 48 squares of
# 88 mohm are 4.224 ohm. The raster counts half a cell more at each end.
test paths-1 {a Metal2 strip holds its hand value} -body {
    lassign [paths [layout strip] strip [file join $cases paths_pins.txt] \
        [file join $cases paths_strip.spice] --nets pad] report netlist
    set r [resistance $netlist pad pad_xd1_pad]
    list [expr {abs($r - 4.224) / 4.224 < 0.01}] [regexp -line {^XD1 vdd33 pad_xd1_pad iovss diodevdd_2kv$} $netlist]
} -result {1 1}

# 22.8 um of Metal1 at 110 mohm, eight Via1 cuts at 9 ohm, 25.2 um of Metal2 at
# 88 mohm, counted from the middle of the cut array: 2.508 + 1.125 + 2.218 ohm.
test paths-2 {a via array joins two strips at its cut count} -body {
    lassign [paths [layout via] strip [file join $cases paths_pins.txt] \
        [file join $cases paths_strip.spice] --nets pad] report netlist
    set r [resistance $netlist pad pad_xd1_pad]
    list [expr {abs($r - 5.851) / 5.851 < 0.03}] [regexp {8 via1 cuts} $report]
} -result {1 1}

test paths-3 {the primaries' netlist carries a resistor from each pin to each diode} -body {
    set netlist [lindex [paths [file join $root build gds isr_esd_dual.gds] isr_esd_dual \
        [file join $root build abstract kit_pins.txt] [file join $root build abstract isr_esd_dual.c.spice]] 1]
    set from_pins {}
    foreach net {pad vdd33 iovss} terminal {pad vdd vss} {
        set count 0
        foreach index {1 2 3 4 5 6 7} {
            if {![catch {resistance $netlist $net ${net}_xd${index}_$terminal}]} {incr count}
        }
        lappend from_pins $count
    }
    list $from_pins [regexp -all -line {^XD\d+ vdd33_xd\d+_vdd pad_xd\d+_pad iovss_xd\d+_vss diodev(dd|ss)_4kv$} $netlist]
} -result {{7 4 3} 7}

# BAD INPUTS
test paths-4 {a missing layout fails} -body {
    paths [file join $work none.gds] strip [file join $cases paths_pins.txt] [file join $cases paths_strip.spice]
} -returnCodes error -match glob -result {pulse_paths: cannot read GDS *}

test paths-5 {a garbled layout fails} -body {
    paths [file join $cases garbled_stream.txt] strip [file join $cases paths_pins.txt] [file join $cases paths_strip.spice]
} -returnCodes error -match glob -result {pulse_paths: unreadable GDS *}

test paths-6 {a garbled pin table fails} -body {
    paths [layout strip] strip [file join $cases paths_pins_garbled.txt] [file join $cases paths_strip.spice]
} -returnCodes error -match glob -result {pulse_paths: *paths_pins_garbled.txt:1: unparsed pin line *}

test paths-7 {a device that the script cannot place fails} -body {
    paths [layout strip] strip [file join $cases paths_pins.txt] [file join $cases paths_unknown.spice] --nets pad
} -returnCodes error -result {pulse_paths: XM1 is a sg13_hv_nmos, whose terminals this script cannot place}

test paths-8 {a port with no pin shape fails} -body {
    paths [layout strip] strip [file join $cases paths_pins.txt] [file join $cases paths_strip.spice] --nets vdd33
} -returnCodes error -result {pulse_paths: port vdd33 has no pin shape with its label}

test paths-9 {a netlist without the cell fails} -body {
    paths [layout strip] other [file join $cases paths_pins.txt] [file join $cases paths_strip.spice]
} -returnCodes error -result "pulse_paths: no .subckt other in '[file join $cases paths_strip.spice]'"

test paths-10 {extraction rules without a via resistance fail} -body {
    set rules [file join $work rules.tech]
    set channel [open $rules w]
    puts $channel "variants (),(lvs)\n resist (allm1)/metal1 110\n resist (allm2)/metal2 88"
    close $channel
    paths [layout strip] strip [file join $cases paths_pins.txt] [file join $cases paths_strip.spice] --rules $rules
} -returnCodes error -match glob -result {pulse_paths: no typical resistance for metal3, *}

cleanupTests
