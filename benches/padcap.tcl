set here [file dirname [file normalize [info script]]]
source [file join $here lib pulse.tcl]
source [file join $here lib netlist.tcl]
source [file join $here lib options.tcl]
source [file join $here lib fixtures.tcl]
source [file join $here lib recheck.tcl]

namespace eval padcap {
    variable frequency 1e9
    variable bias 1.2
}

# OPTIONS
proc padcap::options {argv} {
    set options [options::parse padcap $argv [dict create cells {isr_esd_dual isr_esd_sec} config $recheck::config] \
        {vdd33 SIGNOFF_VDD33} config]
    pulse::number [dict get $options vdd33]
    return $options
}

# DECK
# The pad is driven at its bias with a unit AC voltage; the imaginary part
# of the current into the pad over omega is its capacitance. With isr_esd_sec
# in the chain the receiver's input pair loads the gate, powered and biased.
proc padcap::deck {options cells rung steps} {
    variable frequency
    variable bias
    set lines [list "* padcap" \
        ".include [dict get $options header]" ".include [dict get $options netlist]"]
    foreach cell [dict get $options cells] {
        switch -- $cell {
            isr_esd_dual {
                lappend lines [netlist::instance $cells isr_esd_dual xdual {pad pad vdd33 vdd33 iovss iovss}]
            }
            isr_esd_sec {
                lappend lines [netlist::instance $cells isr_esd_sec xsec {pad pad gate gate vdd33 vdd33 iovss iovss}] \
                    [fixture::rx_input gate rx_ref vdd33 iovss 1] \
                    "Vref rx_ref 0 $bias"
            }
            default {error "padcap: no place for $cell in the chain"}
        }
    }
    lappend lines "Vpad pad 0 dc $bias ac 1" "Vdd33 vdd33 0 [dict get $options vdd33]" "Viovss iovss 0 0" \
        [pulse::options $rung] ".control" "set num_threads=1" "ac lin 1 $frequency $frequency" \
        "let pad_cap_ff = -imag(i(vpad)) / (2 * pi * $frequency) * 1e15" \
        "echo \"pad_cap_ff = \$&pad_cap_ff\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The one AC run on the static ladder: {cases results}.
proc padcap::run {options} {
    set cells [netlist::read [dict get $options netlist]]
    set cases [dict create padcap [list [dict get $options dir] [list padcap::deck $options $cells] pad_cap_ff]]
    list $cases [pulse::ladder $cases 1 "" $pulse::static_ladder]
}

# {value rung} of pad_cap_ff; a run that failed on every rung fails.
proc padcap::value {results} {
    lassign [dict get $results padcap] verdict rung values
    if {$verdict ne "ok"} {error "padcap: [join $values {; }]"}
    return [list [dict get $values pad_cap_ff] $rung]
}

proc padcap::measure {options} {
    lindex [value [lindex [run $options] 1]] 0
}

# The figure for the worst-case check.
proc padcap::figures {results} {
    if {[catch {value $results} figure]} {set figure ""}
    dict create pad_cap_ff [recheck::one_run [lindex $figure 0] padcap]
}

proc padcap::main {argv} {
    set options [options $argv]
    set rows [recheck::bench_rows [recheck::limits [dict get $options config]] padcap]
    lassign [run $options] cases results
    lassign [value $results] value rung
    puts "pad_cap_ff = [format %.2f $value]"
    puts "pad_cap_ff: $rung"
    puts "at $padcap::frequency Hz, pad biased at $padcap::bias V; the chain has no termination"
    recheck::run stdout $rows $cases $results padcap::figures 1
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {padcap::main $argv} code]} {
        puts stderr $code
        exit 2
    }
    exit $code
}
