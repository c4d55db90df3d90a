package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study budget lib.tcl]
set work [file join $root build tests budget]
file delete -force $work
file mkdir $work
set inputs [file join $root tests cases budget]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# CROSSINGS
# Linear: 5.26 V at 10 mohm and 5.32 V at 20 mohm reach 5.3 V two thirds of
# the way. Logarithmic: 0.5 and 2 mA at 30 and 40 mohm reach 1 mA halfway.
test budget-1 {crossings by hand, linear and in the logarithm} -body {
    list [budget::crossing {0 5.2 0.01 5.26 0.02 5.32} 5.3 0] [budget::crossing {0.03 0.5 0.04 2.0} 1.0 1]
} -result {16.7 35.0}

test budget-2 {a bound met at the first point, and one never reached} -body {
    list [budget::crossing {0 5.3 0.01 5.4} 5.3 0] [budget::crossing {0 5.1 0.2 5.2999} 5.3 0]
} -result {0 {over 200}}

test budget-3 {the first crossing of a figure that rises, falls and rises again, in both orders} -body {
    list [budget::crossing {0 1 0.01 6 0.02 4 0.03 7} 5 0] [budget::crossing {0 4 0.01 1 0.02 6 0.03 7} 5 0]
} -result {8.0 18.0}

test budget-4 {garbled points, an odd list and a logarithm of zero fail} -body {
    list [catch {budget::crossing {0 x} 1 0}] [catch {budget::crossing {0 1 0.01} 1 0}] \
        [catch {budget::crossing {0 0 0.01 2} 1 1}] [catch {budget::crossing {} 1 0}]
} -result {1 1 1 1}

# NETLISTS
test budget-5 {the fifth up diode copies XD4 and its straps} -body {
    set text [read_text [budget::five_up [file join $inputs dual.spice] [file join $work five.spice]]]
    list [regexp -line {^XD8 vdd33_xd8_vdd pad_xd8_pad iovss_xd4_vss diodevdd_4kv$} $text] \
        [regexp -line {^Rfive_pad pad pad_xd8_pad 0.237027$} $text] \
        [regexp -line {^Rfive_vdd33 vdd33 vdd33_xd8_vdd 0.0856994$} $text] \
        [regexp -all -line {^XD[0-9]+ } $text]
} -result {1 1 1 3}

test budget-6 {a dual without XD4's straps, or a missing netlist, fails} -body {
    list [catch {budget::five_up [file join $inputs dual_no_straps.spice] [file join $work none.spice]}] \
        [catch {budget::five_up [file join $inputs nothing.spice] [file join $work none.spice]}]
} -result {1 1}

test budget-7 {the hv clamp is swapped for another extraction, and a netlist without it fails} -body {
    set text [read_text [budget::swap_clamp [file join $inputs dual.spice] [file join $inputs clamp.spice] \
        [file join $work swapped.spice]]]
    list [regexp -all -line {^\.subckt isr_clamp_rc_hv } $text] [regexp -line {^R1 vdd33 iovss 2e6$} $text] \
        [regexp -line {^R1 vdd33 iovss 1e6$} $text] \
        [catch {budget::swap_clamp [file join $inputs dual_no_straps.spice] [file join $inputs clamp.spice] \
            [file join $work none.spice]}]
} -result {1 1 0 1}

test budget-8 {a figure missing from a bench's output fails} -body {
    list [budget::figure "gate_peak_v = 5.21\nreverse_ma = 0.016" reverse_ma] \
        [catch {budget::figure "gate_peak_v = 5.21" reverse_ma}]
} -result {0.016 1}

cleanupTests
