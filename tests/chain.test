package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches chain.tcl]
source [file join $root benches padcap.tcl]
source [file join $root benches lib corners.tcl]
source [file join $root tests lib solvers.tcl]
set work [file join $root build tests chain]
file delete -force $work
file mkdir $work
set header [corners::header [file join $work header.spice] tt]
set esd [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_esd.lib]
set kit [netlist::read $esd]

proc cells {name} {
    netlist::read [file join $::root tests cases $name.spice]
}

# NETLISTS
test chain-1 {every diode of every kit ESD device of the chain is watched} -body {
    set labels {}
    foreach {label vector} [chain::junctions [cells chain_cells] $kit] {lappend labels $label}
    list [llength $labels] [lindex $labels 0] [lindex $labels end]
} -result {18 isr_esd_dual/xu1/diodevdd_4kv isr_esd_sec/xd2/dsub_2kv}

test chain-2 {a cell with no kit ESD device is refused} -body {
    chain::junctions [cells chain_no_esd] $kit
} -returnCodes error -result {chain: isr_esd_dual holds no kit ESD device}

test chain-3 {a subcircuit with no .ends is refused} -body {
    cells chain_unended
} -returnCodes error -match glob -result {netlist: isr_esd_dual has no .ends in *}

test chain-4 {a cell whose ports differ from the chain's nets is refused} -body {
    chain::body [cells chain_swapped_ports] 10000 iovss pos textbook
} -returnCodes error -result {netlist: no net for port vss of isr_esd_sec}

test chain-5 {instances follow the subcircuit's port order} -body {
    netlist::instance [cells chain_cells] isr_esd_sec xsec {iovss n4 vdd33 n3 gate n2 pad n1}
} -result {xsec n1 n2 n3 n4 isr_esd_sec}

test chain-6 {a missing netlist fails} -body {
    chain::options [list --header $header --netlist [file join $work none.spice] --dir $work]
} -returnCodes error -match glob -result {chain: cannot read */none.spice}

test chain-7 {a missing run folder fails} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {unset env($name)}
    catch {chain::options [list --header $header --netlist $header]} message
    array set env $saved
    set message
} -result {chain: no dir given}

# PAD CAPACITANCE
# Hand check: the sum of the primaries' junction capacitances from the kit's
# model cards, area * cj0 / (1 - V / vj)^m, at the pad's bias of 1.2 V.
proc model_card {name} {
    set channel [open $::esd]
    set text [read $channel]
    close $channel
    regexp -nocase "\\.MODEL $name D \\((\[^)\]*)\\)" $text -> body
    set card {}
    foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*([-+0-9.eE]+)} $body] {
        dict set card [string tolower $key] $value
    }
    return $card
}

proc junction_cap {model area volts} {
    set card [model_card $model]
    expr {$area * [dict get $card cj0] / pow(1 - $volts / [dict get $card vj], [dict get $card m])}
}

test chain-8 {pad capacitance of the primaries against their junction capacitances} -body {
    set options [padcap::options [list --header $header --dir [file join $work padcap] --vdd33 3.3 \
        --netlist [file join $root tests cases chain_cells.spice] --cells isr_esd_dual]]
    set measured [padcap::measure $options]
    set hand [expr {1e15 * (4 * [junction_cap diodevdd_mod 70 [expr {1.2 - 3.3}]] \
        + 3 * [junction_cap diodevss_mod 70 -1.2])}]
    list [expr {abs($measured / $hand - 1) < 0.03}] [expr {$hand > 250 && $hand < 350}]
} -result {1 1}

test chain-9 {the pad capacitance of the whole chain exceeds that of its primaries} -body {
    set common [list --header $header --vdd33 3.3 --netlist [file join $root tests cases chain_cells.spice]]
    set primaries [padcap::measure [padcap::options [concat $common --dir [file join $work p1] --cells isr_esd_dual]]]
    set chain [padcap::measure [padcap::options [concat $common --dir [file join $work p2]]]]
    expr {$chain > $primaries + 20}
} -result 1

test chain-10 {a garbled supply voltage fails} -body {
    padcap::options [list --header $header --dir $work --vdd33 3.3V --netlist $header]
} -returnCodes error -result {pulse: not a number: '3.3V'}

# REPORT
proc report_of {results} {
    set junctions {dual/xu1/d1 @d.a dual/xw1/d2 @d.b}
    set channel [open [file join $::work report.txt] w]
    set code [chain::report $channel $results {ox_a ox_b} {rev_0 rev_1} $junctions]
    close $channel
    set channel [open [file join $::work report.txt]]
    set text [read $channel]
    close $channel
    list $code [regexp -all -inline -line {^(?:gate_peak_v|pad_peak_v|reverse_ma) = \S+|^.* from .*$|^listed misses.*$} $text]
}

test chain-11 {the worst of each figure and the case that gave it, in either order} -body {
    set one {ok gear {ox_a 4.0 ox_b 1.0 pad_abs 9.0 riso_abs 5.0 rev_0 0.0 rev_1 2e-3}}
    set two {ok trap {ox_a 1.0 ox_b 4.5 pad_abs 8.0 riso_abs 6.0 rev_0 1e-3 rev_1 0.0}}
    list [report_of [dict create case_a $one case_b $two]] [report_of [dict create case_a $two case_b $one]]
} -result {{0 {{gate_peak_v = 4.5000} {pad_peak_v = 9.0000} {reverse_ma = 2.000000} {gate_peak_v from case_b (trap), device b} {pad_peak_v from case_a (gear)} {reverse_ma from case_a (gear), junction dual/xw1/d2}}} {0 {{gate_peak_v = 4.5000} {pad_peak_v = 9.0000} {reverse_ma = 2.000000} {gate_peak_v from case_a (trap), device b} {pad_peak_v from case_b (gear)} {reverse_ma from case_b (gear), junction dual/xw1/d2}}}}

test chain-12 {a case that every rung missed is listed and fails the bench} -body {
    set one {ok gear {ox_a 4.0 ox_b 1.0 pad_abs 9.0 riso_abs 5.0 rev_0 0.0 rev_1 2e-3}}
    lindex [report_of [dict create case_a $one case_b {miss {} {{gear: x} {trap: y}}}]] 0
} -result 1

test chain-13 {a garbled worker count fails} -body {
    set saved [array get env ISR_JOBS]
    set env(ISR_JOBS) four
    catch {pulse::cores} message
    unset env(ISR_JOBS)
    array set env $saved
    set message
} -result {pulse: not a number: 'four'}

test chain-13b {the worker count is the machine's whatever OMP_NUM_THREADS says, and a quarter of it under signoff} -body {
    set saved [array get env]
    array unset env ISR_JOBS
    array unset env SIGNOFF_DIR
    set env(OMP_NUM_THREADS) 1
    set alone [pulse::cores]
    set env(SIGNOFF_DIR) [file join $work signoff]
    set under [pulse::cores]
    array unset env OMP_NUM_THREADS
    array unset env SIGNOFF_DIR
    array set env $saved
    set machine [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    list [expr {$alone == $machine}] [expr {$under == max(1, $machine / 4)}]
} -result {1 1}

test chain-14 {a corner with no model sections fails} -body {
    corners::header [file join $work ff.spice] ff
} -returnCodes error -result {corners: unknown corner 'ff'}

# VDD33 CLAMP
# A netlist of the chain's cells with an isr_clamp_rc_hv that is the stand-in
# wrapped as a subcircuit, so both ways of drawing the clamp give one deck.
proc cells_with_clamp {name ports} {
    set channel [open [file join $::root tests cases chain_cells.spice]]
    set text [read $channel]
    close $channel
    set path [file join $::work $name.spice]
    set channel [open $path w]
    puts $channel $text
    puts $channel ".subckt isr_clamp_rc_hv $ports"
    puts $channel [fixture::clamp_hv {*}$ports 10000]
    puts $channel ".ends"
    close $channel
    return $path
}

test chain-15 {a netlist with no isr_clamp_rc_hv and no --clamp fails before any run} -body {
    chain::main [list --header $header --netlist [file join $root tests cases chain_cells.spice] \
        --dir [file join $work no_clamp]]
} -returnCodes error -result {chain: the netlist holds no isr_clamp_rc_hv, and no --clamp WIDTH was given for the stand-in}

test chain-16 {without --clamp the netlist's isr_clamp_rc_hv is placed, with it the stand-in} -body {
    set cells [netlist::read [cells_with_clamp with_clamp {vdd33 iovss}]]
    set cell [chain::body $cells "" iovss pos textbook]
    set standin [chain::body $cells 10000 iovss pos textbook]
    list [regexp -line {^xclamp vdd33 iovss isr_clamp_rc_hv$} $cell] [regexp -line {^XCLM } $cell] \
        [regexp -line {^xclamp } $standin] [regexp -line {^XCLM } $standin]
} -result {1 0 0 1}

test chain-17 {the cell and the same stand-in in the deck give one gate peak, and the bench names its clamp} -body {
    set netlist [cells_with_clamp same_clamp {vdd33 iovss}]
    set figures {}
    foreach {name flags} {cell {} standin {--clamp 10000}} {
        set text [exec env ISR_JOBS=1 tclsh [file join $root benches chain.tcl] {*}$flags \
            --header $header --netlist $netlist --only iovss_pos_textbook --dir [file join $work same_$name]]
        regexp -line {^vdd33 clamp: (.*)$} $text -> clamp
        regexp -line {^gate_peak_v = (\S+)$} $text -> gate
        lappend figures $clamp $gate
    }
    lassign $figures cell_clamp cell_gate standin_clamp standin_gate
    list $cell_clamp $standin_clamp [expr {abs($cell_gate - $standin_gate) < 0.01}] [expr {$cell_gate > 4 && $cell_gate < 6}]
} -result {{isr_clamp_rc_hv from the netlist} {stand-in of 10000 um in the deck} 1 1}

test chain-18 {a garbled clamp width fails} -body {
    chain::options [list --header $header --netlist $header --dir $work --clamp 20000um]
} -returnCodes error -result {pulse: not a number: '20000um'}

test chain-19 {an isr_clamp_rc_hv whose ports are not the chain's nets is refused} -body {
    chain::body [netlist::read [cells_with_clamp wrong_clamp {vdd iovss}]] "" iovss pos textbook
} -returnCodes error -result {netlist: no net for port vdd of isr_clamp_rc_hv}

test chain-20 {a series resistance goes into vdd33 between the protection and the clamp} -body {
    set cells [netlist::read [cells_with_clamp series_clamp {vdd33 iovss}]]
    set plain [chain::body $cells "" iovss pos textbook]
    set series [chain::body $cells "" iovss pos textbook 0.05]
    list [regexp -line {^Rloop } $plain] [regexp -line {^Rloop vdd33 clamp_vdd33 0.05$} $series] \
        [regexp -line {^xclamp clamp_vdd33 iovss isr_clamp_rc_hv$} $series] \
        [regexp -line {^xdual pad vdd33 iovss isr_esd_dual$} $series]
} -result {0 1 1 1}

test chain-20b {with --quiet the secondary stage and the receiver take vdd33 on the clamp's side} -body {
    set cells [netlist::read [cells_with_clamp quiet_clamp {vdd33 iovss}]]
    set quiet [chain::body $cells "" iovss pos textbook 0.05 1]
    list [regexp -line {^xsec pad gate clamp_vdd33 iovss isr_esd_sec$} $quiet] \
        [regexp -line {^XRPT rx_ptail rx_pbias clamp_vdd33 clamp_vdd33 } $quiet] \
        [regexp -line {^Rrefh clamp_vdd33 rx_ref } $quiet] [regexp -line {^xdual pad vdd33 iovss isr_esd_dual$} $quiet]
} -result {1 1 1 1}

test chain-20c {--quiet takes 0 or 1, and needs a series resistance} -body {
    list [catch {chain::options [list --header $header --netlist $header --dir $work --series 0.01 --quiet 2]}] \
        [catch {chain::options [list --header $header --netlist $header --dir $work --quiet 1]}] \
        [catch {chain::options [list --header $header --netlist $header --dir $work --series 0.01 --quiet 1]}]
} -result {1 1 0}

test chain-21 {a series resistance of zero, below zero or garbled fails} -body {
    lmap value {0 -0.1 0.1ohm inf} {
        catch {chain::options [list --header $header --netlist $header --dir $work --series $value]}
    }
} -result {1 1 1 1}

# SOLVERS
test chain-solvers {one chain case on KLU and on the default solver: every printed figure within 0.1%} -body {
    solvers::both [file join $root benches chain.tcl] chain [list --header $header --dir [file join $work solvers] \
        --netlist [file join $root tests cases chain_cells.spice] --clamp 10000 --only iovss_pos_textbook]
} -result {0 0 3 {}}

test padcap-solvers {the pad capacitance on KLU and on the default solver within 0.1%} -body {
    solvers::both [file join $root benches padcap.tcl] padcap [list --header $header --dir [file join $work padcap_solvers] \
        --netlist [file join $root tests cases chain_cells.spice] --vdd33 3.3]
} -result {0 0 1 {}}

cleanupTests
