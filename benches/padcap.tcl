set here [file dirname [file normalize [info script]]]
source [file join $here lib pulse.tcl]
source [file join $here lib netlist.tcl]
source [file join $here lib options.tcl]
source [file join $here lib fixtures.tcl]

namespace eval padcap {
    variable frequency 1e9
    variable bias 1.2
}

# OPTIONS
proc padcap::options {argv} {
    set options [options::parse padcap $argv [dict create cells {isr_esd_dual isr_esd_sec}] {vdd33 SIGNOFF_VDD33}]
    pulse::number [dict get $options vdd33]
    return $options
}

# DECK
# The pad is driven at its bias with a unit AC voltage; the imaginary part
# of the current into the pad over omega is its capacitance. With isr_esd_sec
# in the chain the receiver's input pair loads the gate, powered and biased.
proc padcap::deck {options cells} {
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
        ".control" "set num_threads=1" "ac lin 1 $frequency $frequency" \
        "let pad_cap_ff = -imag(i(vpad)) / (2 * pi * $frequency) * 1e15" \
        "echo \"pad_cap_ff = \$&pad_cap_ff\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc padcap::measure {options} {
    set cells [netlist::read [dict get $options netlist]]
    set folder [dict get $options dir]
    file mkdir $folder
    pulse::spiceinit $folder
    set path [file join $folder padcap.cir]
    set channel [open $path w]
    puts -nonewline $channel [deck $options $cells]
    close $channel

    lassign [dict get [pulse::run_all [list padcap $path] 1] padcap] status text
    set channel [open [file join $folder padcap.log] w]
    puts -nonewline $channel $text
    close $channel
    if {$status != 0} {error "padcap: ngspice exited with $status"}
    foreach pattern {{^Error} {singular matrix} {no such vector}} {
        if {[regexp -line -nocase $pattern $text]} {error "padcap: ngspice reported an error"}
    }
    return [dict get [pulse::parse $text pad_cap_ff] pad_cap_ff]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set value [padcap::measure [padcap::options $argv]]
        puts "pad_cap_ff = [format %.2f $value]"
        puts "at $padcap::frequency Hz, pad biased at $padcap::bias V; the chain has no termination"
    } message]} {
        puts stderr $message
        exit 2
    }
}
