set here [file dirname [file normalize [info script]]]
source [file join $here lib pulse.tcl]
source [file join $here lib netlist.tcl]
source [file join $here lib options.tcl]
source [file join $here lib wiring.tcl]

namespace eval clamp {
    # the supplies' highest DC values, not the corner's
    variable sides {
        hv {cell isr_clamp_rc_hv supply vdd33 instances 1 volts 3.6}
        lv {cell isr_clamp_rc_lv supply vdd instances 2 volts 1.32}
    }
    # ramp time and figure name; 10 us is the fastest power-up ramp of the specification
    variable ramps {10e-6 ramp 1e-6 ramp_1us}
    # 2000 points gave the same peaks within 0.03% on the extracted clamps at
    # ss, at 3.5 times the time
    variable ramp_points 500
}

# OPTIONS
proc clamp::options {argv} {
    variable sides
    set options [options::parse clamp $argv [dict create steps "" only [dict keys $sides]]]
    foreach side [dict get $options only] {
        if {![dict exists $sides $side]} {error "clamp: unknown side '$side'"}
    }
    dict set options wiring [wiring::prepare $options]
    return $options
}

# CIRCUIT
proc clamp::body {cells side source} {
    variable sides
    dict with sides $side {}
    set lines [list "Vsupply supply 0 $source"]
    for {set index 1} {$index <= $instances} {incr index} {
        lappend lines [netlist::instance $cells $cell x$side$index [list $supply supply iovss 0]]
    }
    return [join $lines \n]
}

proc clamp::leak_deck {options cells side} {
    variable sides
    set lines [list "* clamp: $side leakage" \
        ".include [dict get $options header]" ".include [dict get $options wiring path]" \
        [body $cells $side [dict get $sides $side volts]] \
        ".control" "set num_threads=1" "op" \
        "let leak_ua = -i(vsupply) * 1e6" \
        "echo \"leak_ua = \$&leak_ua\"" \
        "quit" ".endc" ".end"]
    return [join $lines \n]\n
}

# The ramp starts at 0 V with every node at 0 (uic), so the trigger starts
# discharged as at a real power-up.
proc clamp::ramp_deck {options cells side ramp method steps} {
    variable sides
    variable ramp_points
    if {$steps eq ""} {set steps $pulse::step_limit}
    set tstep [expr {$ramp / $ramp_points}]
    set lines [list "* clamp: $side ramp of $ramp s" \
        ".include [dict get $options header]" ".include [dict get $options wiring path]" \
        [body $cells $side "pwl(0 0 $ramp [dict get $sides $side volts])"] [pulse::options $method] \
        ".control" "set num_threads=1" "save i(vsupply)" "stop after $steps" \
        "tran $tstep $ramp 0 $tstep uic" \
        "let pulse_points = length(time)" \
        "let pulse_end = time\[pulse_points - 1\]" \
        "echo \"pulse_end = \$&pulse_end\"" \
        "echo \"pulse_points = \$&pulse_points\"" \
        "let peak_ma = vecmax(-i(vsupply)) * 1e3" \
        "echo \"peak_ma = \$&peak_ma\"" \
        "quit" ".endc" ".end"]
    return [join $lines \n]\n
}

# MEASURE
# Figures in the order printed: name -> {value how} or {"" reason}.
proc clamp::measure {options} {
    variable ramps
    set cells [netlist::read [dict get $options netlist]]
    netlist::check_values $cells
    set folder [dict get $options dir]

    set work {}
    set cases [dict create]
    foreach side [dict get $options only] {
        set case ${side}_leak
        file mkdir [file join $folder $case]
        pulse::spiceinit [file join $folder $case]
        set path [file join $folder $case $case.cir]
        set channel [open $path w]
        puts -nonewline $channel [leak_deck $options $cells $side]
        close $channel
        lappend work $case $path
        foreach {ramp name} $ramps {
            dict set cases ${side}_$name [list [file join $folder ${side}_$name] \
                [list clamp::ramp_deck $options $cells $side $ramp] peak_ma $ramp]
        }
    }

    set figures [dict create]
    set runs [pulse::run_all $work [pulse::cores]]
    foreach side [dict get $options only] {
        set case ${side}_leak
        lassign [dict get $runs $case] status text
        set channel [open [file join $folder $case $case.log] w]
        puts -nonewline $channel $text
        close $channel
        set reason [pulse::op_fault $status $text]
        if {$reason eq "" && [catch {dict get [pulse::parse $text leak_ua] leak_ua} value]} {
            set reason $value
        }
        if {$reason eq ""} {
            set how op
            if {[regexp -line {singular matrix} $text]} {set how "op found by stepping after a singular matrix"}
            dict set figures ${case}_ua [list $value $how]
        } else {
            dict set figures ${case}_ua [list "" $reason]
        }
    }

    set results [pulse::ladder $cases [pulse::cores] [dict get $options steps]]
    foreach side [dict get $options only] {
        foreach {ramp name} $ramps {
            lassign [dict get $results ${side}_$name] verdict method values
            if {$verdict eq "ok"} {
                dict set figures ${side}_${name}_ma [list [dict get $values peak_ma] $method]
            } else {
                dict set figures ${side}_${name}_ma [list "" [join $values "; "]]
            }
        }
    }
    return $figures
}

# REPORT
proc clamp::report {out figures run} {
    variable sides
    set misses {}
    dict for {name figure} $figures {
        lassign $figure value how
        if {$value eq ""} {
            lappend misses $name
            puts $out "no figure $name: $how"
            continue
        }
        puts $out "$name = [format %.6g $value]"
        if {[string match "op found*" $how]} {puts $out "$name: $how"}
    }
    foreach side $run {
        set facts [dict get $sides $side]
        puts $out "$side: [dict get $facts instances] x [dict get $facts cell] on\
            [dict get $facts supply] at [dict get $facts volts] V"
    }
    puts $out "leakage at the DC operating point; ramps linear from 0 V with every node at 0,\
        over 10 us (_ramp_ma) and 1 us (_ramp_1us_ma); temperature from the header"
    if {[llength $misses]} {
        puts $out "listed misses: [join $misses {, }]"
        return 1
    }
    return 0
}

# RUN
proc clamp::main {argv} {
    set options [options $argv]
    set figures [measure $options]
    puts stdout [wiring::describe [dict get $options wiring]]
    report stdout $figures [dict get $options only]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {clamp::main $argv} code]} {
        puts stderr $code
        exit 2
    }
    exit $code
}
