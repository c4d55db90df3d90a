package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char lib liberty.tcl]
set cases [file join $root tests cases liberty]
set small [liberty::read [file join $cases small.lib]]
set rise [liberty::table $small isr_rx_lvds out inp cell_rise]

# READING
test liberty-1 {the small library's groups, simple and complex attributes} -body {
    set cell [liberty::cell $small isr_rx_lvds]
    list [dict get $small name] [dict get $small attributes time_unit] \
        [expr {[dict get $small attributes comment] eq "braces \{ and ; inside a string"}] \
        [dict get $small complex voltage_map] [dict get $small complex capacitive_load_unit] \
        [lmap pin [liberty::children $cell pin] {dict get $pin name}] \
        [lmap power [liberty::children $cell leakage_power] {dict get $power attributes when}]
} -result {isr_small 1ns 1 {{vdd 1.2} {vdd33 3.3} {iovss 0}} {{1 pf}} {inp inn ibias out} {{inp & !inn} {!inp & inn}}}

test liberty-2 {the output's arcs, and a table continued over lines with its index from the template} -body {
    list [liberty::arcs $small isr_rx_lvds] $rise
} -result {{{out inp positive_unate combinational} {out inn negative_unate combinational}} {{0.1 0.4} {0.01 0.02 0.05} {{0.50 0.52 0.60} {0.56 0.59 0.70}}}}

test liberty-3 {a table's own index takes the place of its template's} -body {
    liberty::table $small isr_rx_lvds out inp rise_transition
} -result {{0.1 0.2 0.4} {0.01 0.05} {{0.03 0.10} {0.04 0.11} {0.05 0.12}}}

# The fall table's template gives the load first, so it is turned to put the
# slew first, as for the rise table.
test liberty-4 {a table indexed load first comes back slew first} -body {
    liberty::table $small isr_rx_lvds out inp cell_fall
} -result {{0.1 0.4} {0.01 0.02 0.05} {{0.40 0.42 0.50} {0.46 0.49 0.60}}}

test liberty-5 {the kit's typical standard-cell library: its cells, and the inverter's rise at a grid point} -body {
    set kit [liberty::read [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]]
    set inverter [liberty::table $kit sg13g2_inv_1 Y A cell_rise]
    list [llength [liberty::children $kit cell]] [lmap index [lrange $inverter 0 1] {llength $index}] \
        [liberty::lookup $inverter 0.0966 0.0234] \
        [catch {liberty::table $kit sg13g2_a21o_1 X B1 cell_rise} message] $message
} -match glob -result {84 {7 7} 0.127379 1 {liberty: *: 4 cell_rise tables from B1 to X in sg13g2_a21o_1}}

test liberty-6 {a kit SRAM's bus pins keep their ranges} -body {
    set sram [liberty::read [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_sram lib RM_IHPSG13_1P_64x64_c2_bm_bist_typ_1p20V_25C.lib]]
    set bus [lindex [liberty::children [liberty::cell $sram RM_IHPSG13_1P_64x64_c2_bm_bist] bus A_ADDR] 0]
    lmap pin [liberty::children $bus pin] {lindex [dict get $pin name] 0}
} -result {{A_ADDR[0]} {A_ADDR[1]} {A_ADDR[2]} {A_ADDR[3]} {A_ADDR[4]} {A_ADDR[5:0]}}

# LOOKUP
test liberty-7 {at grid points, inside and at each end} -body {
    lmap {slew load} {0.1 0.01  0.4 0.05  0.1 0.05  0.4 0.01  0.1 0.02  0.4 0.02} {liberty::lookup $rise $slew $load}
} -result {0.5 0.7 0.6 0.56 0.52 0.59}

test liberty-8 {between points, against the hand bilinear value} -body {
    # a third of the way from 0.1 to 0.4 ns, and from 0.02 to 0.05 pF
    set hand [expr {(4 * 0.52 + 2 * 0.59 + 2 * 0.60 + 0.70) / 9}]
    format %.9f [expr {[liberty::lookup $rise 0.2 0.03] - $hand}]
} -result 0.000000000

test liberty-9 {slew and load are not swapped, whichever the template gives first} -body {
    set fall [liberty::table $small isr_rx_lvds out inp cell_fall]
    list [liberty::lookup $rise 0.4 0.01] [liberty::lookup $rise 0.1 0.05] \
        [liberty::lookup $fall 0.4 0.01] [liberty::lookup $fall 0.1 0.05] \
        [catch {liberty::lookup $rise 0.01 0.4}] [catch {liberty::lookup $fall 0.05 0.1}]
} -result {0.56 0.6 0.46 0.5 1 1}

test liberty-10 {just past each end of each index fails} -body {
    lmap {slew load} {0.0999 0.02  0.4001 0.02  0.2 0.0099  0.2 0.0501} {
        catch {liberty::lookup $rise $slew $load} message
        set message
    }
} -result {{liberty: slew 0.0999 lies outside the table's 0.1 to 0.4} {liberty: slew 0.4001 lies outside the table's 0.1 to 0.4} {liberty: load 0.0099 lies outside the table's 0.01 to 0.05} {liberty: load 0.0501 lies outside the table's 0.01 to 0.05}}

# GARBLED AND MISSING
test liberty-11 {an unbalanced brace, an unterminated string or comment, and a missing file fail with their file and line} -body {
    lmap name {tiny_open tiny_close tiny_string tiny_comment nothing} {
        catch {liberty::read [file join $cases $name.lib]} message
        file tail $message
    }
} -result {{tiny_open.lib:1: library (isr_tiny) has no closing brace} {tiny_close.lib:10: a closing brace with no group to close} {tiny_string.lib:7: unterminated string} {tiny_comment.lib:5: unterminated comment} nothing.lib}

test liberty-12 {a value that is no number, a short row, and an arc or cell that is not there fail} -body {
    set tiny [liberty::read [file join $cases tiny_values.lib]]
    lmap call [list \
        [list liberty::table $tiny isr_rx_lvds out inp cell_rise] \
        [list liberty::table $tiny isr_rx_lvds out inp cell_fall] \
        [list liberty::table $small isr_rx_lvds out ibias cell_rise] \
        [list liberty::table $small isr_bias out inp cell_rise]] {
        catch $call message
        regsub {^liberty: \S*/} $message ""
    }
} -result {{tiny_values.lib:14: 'O.63' in cell_rise is not a number} {tiny_values.lib:15: a row of cell_fall holds 1 values for the 2 points of index_2} {small.lib:41: no cell_rise tables from ibias to out in isr_rx_lvds} {small.lib:3: no group cell (isr_bias) in library (isr_small)}}

cleanupTests
