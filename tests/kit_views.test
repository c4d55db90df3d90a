package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python"}]
set work [file join $root build tests kit_views]
file delete -force $work
file mkdir $work

proc tool {script args} {
    exec $::python [file join $::root tools $script] {*}$args 2>@1
}

proc texts {gds} {
    exec $::python -c {
import sys, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1])
cell = layout.cell("isr_esd_dual")
index = layout.find_layer(63, 0)
print(" ".join(sorted(s.text_string for s in cell.shapes(index).each() if s.is_text())))
} $gds
}

# KIT PINS
test kit_pins-1 {the terminals come in the model's order for every ESD diode} -body {
    set orders {}
    foreach line [split [tool kit_pins.py] \n] {
        dict lappend orders [lindex $line 0] [lindex $line 1]
    }
    set orders
} -result {diodevdd_2kv {VDD PAD VSS} diodevdd_4kv {VDD PAD VSS} diodevss_2kv {VDD PAD VSS} diodevss_4kv {VDD PAD VSS}}

test kit_pins-2 {diodevss_4kv has its guard on Metal1 and PAD and VSS on Metal2} -body {
    lsearch -all -inline -glob [split [tool kit_pins.py] \n] "diodevss_4kv *"
} -result {{diodevss_4kv VDD metal1 0.000 35.700 14.320 37.050} {diodevss_4kv PAD metal2 -2.310 7.660 1.295 29.220} {diodevss_4kv VSS metal2 11.820 3.720 15.460 33.330}}

test kit_pins-3 {an unknown kit fails} -body {
    tool kit_pins.py --kit nokit
} -returnCodes error -match glob -result "*unknown kit 'nokit'*"

# TAP LABELS
test tap_labels-1 {the built cell carries a sub! label on each ptap1 ring and a well label on each ntap1 ring} -body {
    texts [file join $root build gds isr_esd_dual.gds]
} -result {sub! sub! sub! sub! well well well}

test tap_labels-2 {a label off Activ fails} -body {
    set copy [file join $work off_activ.gds]
    file copy -force [file join $root build gds isr_esd_dual.gds] $copy
    tool tap_labels.py $copy [file join $root tests cases taps_off_activ.txt] isr_esd_dual
} -returnCodes error -match glob -result "*not on Activ*"

test tap_labels-3 {a garbled tap list fails} -body {
    set copy [file join $work garbled.gds]
    file copy -force [file join $root build gds isr_esd_dual.gds] $copy
    tool tap_labels.py $copy [file join $root tests cases taps_garbled.txt] isr_esd_dual
} -returnCodes error -match glob -result "*unparsed tap line*"

test tap_labels-4 {a missing tap list fails} -body {
    tool tap_labels.py [file join $work garbled.gds] [file join $work no_such.taps] isr_esd_dual
} -returnCodes error -match glob -result "*No such file*"

cleanupTests
