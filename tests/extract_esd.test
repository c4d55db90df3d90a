package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python"}]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set gds [file join $root build gds isr_esd_dual.gds]
set sec_gds [file join $root build gds isr_esd_sec.gds]
set work [file join $root build tests extract]
file delete -force $work
file mkdir $work

proc kit_pins {} {
    set path [file join $::work kit_pins.txt]
    exec $::python [file join $::root tools kit_pins.py] > $path
    return $path
}

# Runs our extraction and returns its netlist, or raises the script's message.
proc extract {gds pins {name run} {cell isr_esd_dual}} {
    set out [file join $::work $name.spice]
    set log [file join $::work $name.log]
    set code [catch {
        exec env ISR_CELL=$cell ISR_GDS=$gds ISR_PINS=$pins ISR_OUT=$out \
            magic -dnull -noconsole -rcfile $::magicrc [file join $::root magic extract_esd.tcl] \
            > $log 2>@1
    }]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$code} {
        regexp {extract_esd: [^\n]*} $text message
        error [expr {[info exists message] ? $message : "extraction failed with no message"}]
    }
    set channel [open $out]
    set netlist [read $channel]
    close $channel
    return $netlist
}

proc variant {kind} {
    set target [file join $::work [string map {: _} $kind].gds]
    exec $::python [file join $::root tests lib gds_variant.py] $kind $::gds $target isr_esd_dual
    return $target
}

test extract-1 {seven kit diodes, each on pad, vdd33 and iovss in the kit's order} -body {
    set netlist [extract $gds [kit_pins]]
    lsort [regexp -all -inline -line {^X\S+ .*$} $netlist]
} -result {{XD1 vdd33 pad iovss diodevdd_4kv} {XD2 vdd33 pad iovss diodevdd_4kv} {XD3 vdd33 pad iovss diodevdd_4kv} {XD4 vdd33 pad iovss diodevdd_4kv} {XD5 vdd33 pad iovss diodevss_4kv} {XD6 vdd33 pad iovss diodevss_4kv} {XD7 vdd33 pad iovss diodevss_4kv}}

test extract-2 {the netlist holds wiring capacitance and no black-box stub} -body {
    set netlist [extract $gds [kit_pins]]
    list [expr {[llength [regexp -all -inline -line {^C\d+ } $netlist]] > 0}] \
        [regexp -nocase -line {^\.subckt diode} $netlist]
} -result {1 0}

test extract-3 {a swapped terminal order is refused} -body {
    extract $gds [file join $root tests cases kit_pins_swapped.txt] swapped
} -returnCodes error -result {extract_esd: diodevdd_4kv terminals are listed as 'PAD VDD VSS', the kit's model has 'VDD PAD VSS'}

test extract-4 {a device cell with no pin table entry is refused} -body {
    extract $gds [file join $root tests cases kit_pins_no_diodevss.txt] no_entry
} -returnCodes error -match glob -result {*holds diodevss_4kv, which has no pin table entry}

test extract-5 {a device cell missing from the GDS is refused} -body {
    extract [variant hollow:diodevss_4kv] [kit_pins] hollow
} -returnCodes error -match glob -result {*diodevss_4kv has no metal* under its * pin}

test extract-6 {an empty layout is refused} -body {
    extract [variant empty] [kit_pins] empty
} -returnCodes error -match glob -result {*isr_esd_dual is empty}

test extract-7 {a garbled pin table is refused} -body {
    extract $gds [file join $root tests cases kit_pins_garbled.txt] garbled
} -returnCodes error -match glob -result {*unparsed pin line*}

test extract-8 {a missing GDS is refused} -body {
    extract [file join $work no_such.gds] [kit_pins] missing
} -returnCodes error -match glob -result {*cannot read GDS*}

# SECONDARY STAGE
test extract-9 {isr_esd_sec: a 2 kV diode of each kind on gate, and Magic's rppd from pad to gate on iovss} -body {
    set netlist [extract $sec_gds [kit_pins] sec isr_esd_sec]
    lsort [lmap line [regexp -all -inline -line {^X\S+ .*$} $netlist] {lrange $line 1 end}]
} -result {{gate pad iovss rppd l=7.44u w=4u} {vdd33 gate iovss diodevdd_2kv} {vdd33 gate iovss diodevss_2kv}}

test extract-10 {isr_esd_sec: the extracted rppd has the schematic's w and l} -body {
    set netlist [extract $sec_gds [kit_pins] sec isr_esd_sec]
    set channel [open [file join $root build xschem isr_esd_sec.spice]]
    set schematic [read $channel]
    close $channel
    regexp -line {^X\S+ .* rppd l=(\S+)u w=(\S+)u$} $netlist -> layout_l layout_w
    regexp -line {^XR1 .* rppd w=(\S+) l=(\S+) } $schematic -> schematic_w schematic_l
    list [expr {abs($layout_w * 1e-6 - $schematic_w) < 1e-12}] [expr {abs($layout_l * 1e-6 - $schematic_l) < 1e-12}]
} -result {1 1}

test extract-11 {isr_esd_sec: capacitors join ports only, none on the rppd's body} -body {
    set netlist [extract $sec_gds [kit_pins] sec isr_esd_sec]
    set nets {}
    foreach line [regexp -all -inline -line {^C\S+ .*$} $netlist] {
        lappend nets {*}[lrange $line 1 2]
    }
    lsort -unique $nets
} -result {gate iovss pad vdd33}

test extract-12 {a pin table with no 2 kV entry is refused} -body {
    extract $sec_gds [file join $root tests cases kit_pins_no_2kv.txt] no_2kv isr_esd_sec
} -returnCodes error -match glob -result {*isr_esd_sec holds diodevdd_2kv, which has no pin table entry}

cleanupTests
