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

proc texts {gds {cell isr_esd_dual}} {
    exec $::python -c {
import sys, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2])
index = layout.find_layer(63, 0)
print(" ".join(sorted(s.text_string for s in cell.shapes(index).each() if s.is_text())))
} $gds $cell
}

# Prints the cell's EXTBlock and, sized by 0.18 um, the GatPoly and PolyRes
# of each PolyRes body, as polygon lists in nm.
proc blocks {gds cell} {
    exec $::python -c {
import sys, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2])
def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
bodies = region(128, 0)
wanted = (bodies + region(5, 0).interacting(bodies)).merged().sized(180)
found = region(111, 0).merged()
print(found.count(), int((found ^ wanted).is_empty()))
} $gds $cell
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

test kit_pins-4 {the 2 kV diodes have their pins where isr_esd_sec joins them} -body {
    lsearch -all -inline -glob [split [tool kit_pins.py] \n] "diode*_2kv *"
} -result {{diodevdd_2kv VDD metal2 7.340 3.735 10.940 33.335} {diodevdd_2kv PAD metal2 -2.120 7.755 1.480 29.315} {diodevdd_2kv VSS metal1 0.000 0.000 9.720 1.350} {diodevss_2kv VDD metal1 0.000 35.700 9.720 37.050} {diodevss_2kv PAD metal2 -2.080 7.745 1.520 29.305} {diodevss_2kv VSS metal2 7.380 3.725 10.980 33.325}}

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

test tap_labels-5 {isr_esd_sec carries a sub! label on its ptap1 ring and a well label on its ntap1 ring} -body {
    texts [file join $root build gds isr_esd_sec.gds] isr_esd_sec
} -result {sub! well}

# EXTBLOCK
test ext_block-1 {the built isr_esd_sec has one EXTBlock, its rppd's body and heads grown by 0.18 um} -body {
    blocks [file join $root build gds isr_esd_sec.gds] isr_esd_sec
} -result {1 1}

test ext_block-2 {a second run adds nothing} -body {
    set copy [file join $work twice.gds]
    file copy -force [file join $root build gds isr_esd_sec.gds] $copy
    list [tool ext_block.py $copy isr_esd_sec] [blocks $copy isr_esd_sec]
} -result {{ext_block: EXTBlock over 0 rppd in isr_esd_sec} {1 1}}

test ext_block-3 {a cell with no rppd is left alone} -body {
    set copy [file join $work dual.gds]
    file copy -force [file join $root build gds isr_esd_dual.gds] $copy
    list [tool ext_block.py $copy isr_esd_dual] [blocks $copy isr_esd_dual]
} -result {{ext_block: EXTBlock over 0 rppd in isr_esd_dual} {0 1}}

test ext_block-4 {a PolyRes body with no pSD over it fails} -body {
    set copy [file join $work no_psd.gds]
    exec $python [file join $root tests lib gds_variant.py] strip:14/0 \
        [file join $root build gds isr_esd_sec.gds] $copy isr_esd_sec
    tool ext_block.py $copy isr_esd_sec
} -returnCodes error -match glob -result "*is not wholly under pSD and SalBlock*"

test ext_block-5 {a missing cell fails} -body {
    tool ext_block.py [file join $root build gds isr_esd_sec.gds] no_such_cell
} -returnCodes error -match glob -result "*cell no_such_cell not found*"

cleanupTests
