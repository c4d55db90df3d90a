package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set fingers_script [file join $root tools fingers.tcl]
set cases [file join $root tests cases]
set work [file join $root build tests fingers]
file delete -force $work
file mkdir $work

proc fingers {schematic layout {cell isr_clamp_rc_lv}} {
    set status [catch {exec [info nameofexecutable] $::fingers_script \
        --schematic $schematic --layout $layout $cell 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error $output
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

proc case {name} {
    file join $::cases fingers_$name.spice
}

# HAND-WRITTEN NETLISTS
test fingers-1 {the same fingers in both netlists match} -body {
    fingers [case schematic] [case layout]
} -result {0 {isr_clamp_rc_lv match: sg13_lv_nmos 4, sg13_lv_pmos 2 fingers}}

test fingers-2 {one layout finger 5 nm wider fails} -body {
    fingers [case schematic] [case wide]
} -result {1 {isr_clamp_rc_lv mismatch:
    sg13_lv_nmos w 25 l 0.13 um: 4 fingers in the schematic, 3 in the layout
    sg13_lv_nmos w 25.005 l 0.13 um: 0 fingers in the schematic, 1 in the layout}}

test fingers-3 {twice the fingers at the same total width fails} -body {
    fingers [case doubled] [case layout]
} -result {1 {isr_clamp_rc_lv mismatch:
    sg13_lv_pmos w 12.5 l 0.13 um: 4 fingers in the schematic, 0 in the layout
    sg13_lv_pmos w 25 l 0.13 um: 0 fingers in the schematic, 2 in the layout}}

test fingers-4 {one finger more in the layout fails} -body {
    fingers [case layout] [case extra]
} -result {1 {isr_clamp_rc_lv mismatch:
    sg13_lv_pmos w 25 l 0.13 um: 2 fingers in the schematic, 3 in the layout}}

test fingers-5 {one finger more in the schematic fails} -body {
    fingers [case extra] [case layout]
} -result {1 {isr_clamp_rc_lv mismatch:
    sg13_lv_pmos w 25 l 0.13 um: 3 fingers in the schematic, 2 in the layout}}

test fingers-6 {a missing netlist fails, on either side} -body {
    list [fingers [case no_such] [case layout]] [fingers [case schematic] [case no_such]]
} -result [list \
    [list 1 "isr_clamp_rc_lv error: schematic netlist: cannot read '[case no_such]'"] \
    [list 1 "isr_clamp_rc_lv error: layout netlist: cannot read '[case no_such]'"]]

test fingers-7 {a finger count that is no number fails} -body {
    fingers [case schematic] [case garbled]
} -match glob -result "1 {isr_clamp_rc_lv error: layout netlist: unparsed line 4 of '[case garbled]': 'one' is not a positive whole number: X1 *}"

test fingers-8 {a call of another subcircuit of the file fails} -body {
    fingers [case nested] [case layout]
} -result [list 1 "isr_clamp_rc_lv error: schematic netlist: line 4 of '[case nested]' calls subcircuit pull, and only a flat cell is read"]

test fingers-9 {a cell with no MOS device fails} -body {
    fingers [case no_mos] [case no_mos] isr_term100
} -result {1 {isr_term100 error: no MOS device in either netlist}}

test fingers-10 {a netlist without the cell fails} -body {
    fingers [case schematic] [case layout] isr_clamp_rc_hv
} -result [list 1 "isr_clamp_rc_hv error: schematic netlist: no subcircuit isr_clamp_rc_hv in '[case schematic]'"]

# PLANTED FAULT
# The schematic is netlisted as mk/xschem.mk does, against the layout that
# `make` extracted.
proc netlist {folder} {
    set home [file join $::root build home .xschem]
    file mkdir $home
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    exec env HOME=[file dirname $home] xschem -n -s -q -x --rcfile $rcfile \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $folder -N isr_clamp_rc_lv.spice [file join $folder xschem isr_clamp_rc_lv.sch] 2>@1
    set path [file join $folder isr_clamp_rc_lv.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string first "IS MISSING" $text] >= 0} {
        error "xschem left out a symbol in '$path'"
    }
    return $path
}

proc schematic_copy {name} {
    set folder [file join $::work $name]
    file mkdir [file join $folder xschem]
    file copy [file join $::root xschem isr_clamp_rc_lv.sch] [file join $folder xschem]
    return $folder
}

set extracted [file join $root build extracted isr_clamp_rc_lv.spice]

test fingers-11 {the lv clamp's PMOS in 72 fingers of the same total width fails, and the committed schematic passes} -setup {
    if {![file isfile $extracted]} {
        error "run make first: '$extracted' is missing"
    }
    set faulty [schematic_copy fault]
    set clean [schematic_copy clean]
    # Inside a repository git apply skips, without a word, every path outside
    # the folder it runs in, so it runs at the root with the copy's folder prepended.
    exec git -C $root apply --directory=[file join build tests fingers fault] \
        [file join $root tests faults clamp_lv_pmos_ng72.patch] 2>@1
} -body {
    list [fingers [netlist $faulty] $extracted] [fingers [netlist $clean] $extracted]
} -result {{1 {isr_clamp_rc_lv mismatch:
    sg13_lv_pmos w 12.5 l 0.13 um: 72 fingers in the schematic, 0 in the layout
    sg13_lv_pmos w 25 l 0.13 um: 0 fingers in the schematic, 36 in the layout}} {0 {isr_clamp_rc_lv match: sg13_lv_nmos 190, sg13_lv_pmos 36 fingers}}}

cleanupTests
