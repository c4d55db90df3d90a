package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root char lib liberty.tcl]
set work [file join $root build tests char]
file delete -force $work
file mkdir $work
set inputs [file join $root tests cases char]
set rx_netlist [file join $root build extracted isr_rx_lvds.spice]
set bias_netlist [file join $root build extracted isr_bias.spice]

proc near {value reference absolute share} {
    return [expr {abs($value - $reference) <= max($absolute, $share * abs($reference))}]
}

# The characteriser as make runs it: {exit output}.
proc characterise {args} {
    set code [catch {exec tclsh [file join $::root char char.tcl] {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list $code $output]
}

proc options_for {args} {
    return [char::options [concat --netlist $::rx_netlist --bias $::bias_netlist --dir $::work $args]]
}

# OPTIONS
test char-1 {the corner, the largest step and the job count are checked} -body {
    set outcomes {}
    foreach extra {{--corner xx} {--tmax 50.1e-12} {--tmax 0} {--jobs 0} {--points some} {--colour red}} {
        lappend outcomes [catch {char::run [options_for {*}$extra]}]
    }
    lappend outcomes [catch {options_for --tmax 50e-12}]
    return $outcomes
} -result {1 1 1 1 1 1 0}

# NETLISTS
test char-2 {a missing, garbled, unended or mismatched netlist fails} -body {
    set messages {}
    foreach name {missing.spice garbled_value.spice no_receiver.spice swapped_ports.spice unended.spice} {
        set path [file join $::inputs $name]
        if {![catch {char::read_cells [dict create netlist $path bias $path]} message]} {
            lappend messages "$name read"
        } else {
            lappend messages [string match char:* $message][string match netlist:* $message]
        }
    }
    return $messages
} -result {01 01 10 10 01}

test char-3 {a missing netlist stops the characteriser with no Liberty written} -body {
    set out [file join $::work missing.lib]
    lassign [characterise --netlist [file join $::inputs missing.spice] --out $out] status output
    list $status [file exists $out] [string match "*cannot read*" $output]
} -result {1 0 1}

# WAVEFORM ARITHMETIC
test char-4 {crossings are the first after a time, in the asked direction} -body {
    set times {0 1 2 3 4 5}
    set values {0 1 0 1 0 1}
    list [char::crossing $times $values 0.5 rise 0] [char::crossing $times $values 0.5 fall 0] \
        [char::crossing $times $values 0.5 rise 2] [catch {char::crossing $times $values 0.5 fall 4.5}]
} -result {0.5 1.5 2.5 1}

test char-5 {the integral interpolates at both ends of its window} -body {
    # a ramp from 0 to 10 over 10 s, from 2 to 6 s: (2 + 6) / 2 * 4
    list [char::integral {0 10} {0 10} 2 6] [catch {char::integral {0 10} {0 10} -1 6}] \
        [catch {char::integral {0 10} {0 10} 6 2}]
} -result {16.0 1 1}

# ONE EDGE
# tests/cases/char/edge_rise.txt: out rises linearly from 0.8 to 0.9 ns, the
# inputs ramp from 0.2 ns at slew 0.1 ns (0.1667 ns long), vdd33 draws 1 mA
# and inp takes 0.35 mA for 0.1 ns.
test char-6 {one edge's delay, transition, energy and charge by hand} -body {
    set options [dict create corner tt]
    set figures [char::edge $options 0.1 0.02 rise [file join $::inputs edge_rise.txt]]
    list [near [dict get $figures delay] [expr {0.85 - 0.2 - 0.1 / 1.2}] 1e-9 0] \
        [near [dict get $figures transition] 0.06 1e-9 0] \
        [near [dict get $figures supplied] [expr {3.3e-3 * 10e-9}] 0 1e-9] \
        [near [dict get $figures cap_inp] 0.1 0 1e-4] [near [dict get $figures cap_inn] 0.1 0 1e-4]
} -result {1 1 1 1 1}

test char-7 {out must settle half a nanosecond before the run ends} -body {
    set options [dict create corner tt]
    list [catch {char::edge $options 0.1 0.02 rise [file join $::inputs edge_late_inside.txt]}] \
        [catch {char::edge $options 0.1 0.02 rise [file join $::inputs edge_late_past.txt]}]
} -result {0 1}

test char-8 {a garbled, short, infinite or undefined waveform fails} -body {
    set garbled [file join $::work garbled.txt]
    set channel [open $garbled w]
    puts $channel "0 1 2 3 4 5 6\n1e-9 1 2 x 4 5 6"
    close $channel
    set short [file join $::work short.txt]
    set channel [open $short w]
    puts $channel "0 1 2 3 4 5 6"
    close $channel
    set infinite [file join $::work infinite.txt]
    set channel [open $infinite w]
    puts $channel "0 1 2 3 4 5 6\n1e-9 1 2 3 Inf 5 6"
    close $channel
    set undefined [file join $::work undefined.txt]
    set channel [open $undefined w]
    puts $channel "0 1 2 3 4 5 6\n1e-9 1 nan 3 4 5 6"
    close $channel
    list [catch {char::waveform $garbled 7}] [catch {char::waveform $short 7}] \
        [catch {char::waveform [file join $::work none.txt] 7}] [catch {char::waveform $infinite 7}] \
        [catch {char::waveform $undefined 7}]
} -result {1 1 1 1 1}

# ENERGY
# Static power 1 mW in state 0 and 2 mW in state 1, 50 pJ supplied over
# 10 ns, a delay of 0.5 ns at the least load and slew 0.12 ns, so the split
# is 0.6 ns after the ramp starts.
proc energy_case {edge} {
    set result [dict create leakage [dict create 0 {supplies 1e-3} 1 {supplies 2e-3}] points {}]
    foreach load {0.005 0.02} {
        dict set result points [char::point_key 0.12 $load] [dict create delay_$edge 0.5 \
            supplied_$edge 50e-12 span_$edge 10e-9]
    }
    set char::loads {0.005 0.02}
    set value [char::energy [dict create corner tt] $result 0.12 0.02 $edge]
    set char::loads {0.005 0.01 0.02 0.05 0.1}
    return $value
}

test char-9 {each edge's energy by hand, with the states before and after in both orders} -body {
    # rise: 50 - 1 * 0.6 - 2 * 9.4 - 0.02 * 1.44 pJ; fall: 50 - 2 * 0.6 - 1 * 9.4
    list [near [energy_case rise] [expr {50 - 0.6 - 18.8 - 0.0288}] 1e-9 0] \
        [near [energy_case fall] [expr {50 - 1.2 - 9.4}] 1e-9 0]
} -result {1 1}

test char-10 {an index that does not rise from above 0 fails, in either order} -body {
    list [catch {char::check_index load {0.02 0.01}}] [catch {char::check_index load {0.01 0.02}}] \
        [catch {char::check_index slew {0 0.1}}] [catch {char::check_index slew {0.1}}] \
        [catch {char::check_index slew {0.1 x}}]
} -result {1 0 1 1 1}

# LIBERTY
# A result whose delays are 10 x slew + 1000 x load tells rows from columns.
test char-11 {the tables hold one row per slew and one column per load} -body {
    set result [dict create leakage [dict create 0 {power 1e-3} 1 {power 2e-3}] points {}]
    foreach slew $char::slews {
        foreach load $char::loads {
            set point [dict create]
            foreach edge {rise fall} {
                foreach figure {delay transition energy cap_inp cap_inn} {
                    dict set point ${figure}_$edge [expr {10 * $slew + 1000 * $load}]
                }
            }
            dict set result points [char::point_key $slew $load] $point
        }
    }
    set options [dict create corner ss lef [file join $::root lef isr_rx_lvds.lef]]
    set path [file join $::work table.lib]
    set channel [open $path w]
    puts -nonewline $channel [char::liberty $options $result]
    close $channel
    set library [liberty::read $path]
    set table [liberty::table $library isr_rx_lvds out inp cell_rise]
    list [liberty::lookup $table 0.5 0.01] [liberty::lookup $table 0.05 0.1] \
        [liberty::attribute [liberty::cell $library isr_rx_lvds] area]
} -result {15.0 100.5 10414.1608}

# SIMULATION
# The nominal point and the least load at the library's step and at a step
# ten times finer hold one delay and one transition.
set coarse [char::run [options_for --points nominal --dir [file join $work coarse] --jobs 4]]
set fine [char::run [options_for --points nominal --dir [file join $work fine] --jobs 4 --tmax 2e-12]]

test char-12 {a finer step holds the rising delay and the falling transition} -body {
    set key [char::point_key {*}$char::nominal]
    list [near [dict get $coarse points $key delay_rise] [dict get $fine points $key delay_rise] 1e-3 0.01] \
        [near [dict get $coarse points $key transition_fall] [dict get $fine points $key transition_fall] 1e-3 0.02]
} -result {1 1}

# A square wave of the nominal slew and load with a 20 ns period, whose
# half period equals the characteriser's window. Its energy per cycle beyond
# the two states' static power is the sum of the rising and falling edges'.
# The tails that each edge leaves after 10 ns are counted in the square
# wave and cut off by the characteriser, so the two agree within 35%, which
# a factor of 2 or a lost load term does not.
test char-13 {a square wave's energy per cycle against the sum of the two edges} -body {
    lassign $char::nominal slew load
    set folder [file join $::work square]
    file mkdir $folder
    pulse::spiceinit $folder
    set options [options_for]
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set width [expr {10e-9 - $ramp}]
    set lines [list "* char: square wave" [char::header $options] \
        [char::circuit $options "pulse($char::low $char::high 1n $ramp $ramp $width 20n)" \
            "pulse($char::high $char::low 1n $ramp $ramp $width 20n)" ${load}p] \
        [pulse::options gear-klu] $char::accuracy \
        ".control" "set num_threads=1" "tran 1p 61n 0 20p" \
        "let p = -([char::corner $options vdd33] * i(vvdd33) + [char::corner $options vdd] * i(vvdd))" \
        "meas tran cycle_energy integ p from=41n to=61n" \
        "echo \"cycle_energy = \$&cycle_energy\"" "quit" ".endc" ".end"]
    set channel [open [file join $folder square.cir] w]
    puts $channel [join $lines \n]
    close $channel
    lassign [dict get [pulse::run_all [list square [file join $folder square.cir]] 1] square] status text
    set energy [dict get [pulse::parse $text cycle_energy] cycle_energy]
    set static [expr {([dict get $coarse leakage 0 supplies] + [dict get $coarse leakage 1 supplies]) * 10e-9}]
    set cycle [expr {($energy - $static - $load * 1e-12 * 1.2 * 1.2) * 1e12}]
    set point [dict get $coarse points [char::point_key $slew $load]]
    set edges [expr {[dict get $point energy_rise] + [dict get $point energy_fall]}]
    list $status [near $edges $cycle 0 0.35]
} -result {0 1}

cleanupTests
