set here [file dirname [file normalize [info script]]]
source [file join $here lib pulse.tcl]
source [file join $here lib netlist.tcl]
source [file join $here lib options.tcl]
source [file join $here lib wiring.tcl]
source [file join $here lib recheck.tcl]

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
# --measure leak runs the leakage alone, the clamps' logic stand-in.
proc clamp::options {argv} {
    variable sides
    set options [options::parse clamp $argv \
        [dict create steps "" only [dict keys $sides] measure all config $recheck::config] {} config]
    foreach side [dict get $options only] {
        if {![dict exists $sides $side]} {error "clamp: unknown side '$side'"}
    }
    if {[dict get $options measure] ni {all leak}} {
        error "clamp: unknown measure '[dict get $options measure]', not all or leak"
    }
    dict set options wiring [wiring::prepare $options]
    return $options
}

# CIRCUIT
# The clamps' iovss returns to ground through Vreturn, a 0 V source that
# reads their current there.
proc clamp::body {cells side source} {
    variable sides
    dict with sides $side {}
    set lines [list "Vsupply supply 0 $source" "Vreturn return 0 0"]
    for {set index 1} {$index <= $instances} {incr index} {
        lappend lines [netlist::instance $cells $cell x$side$index [list $supply supply iovss return]]
    }
    return [join $lines \n]
}

# The leakage is read where it returns on iovss. The supply's own branch
# current is resolved only to a few pA on the rc-extracted hv clamp, because
# it is summed over 2.2 mOhm resistors from nodes at 3.6 V, whose rounding is
# worth that much; the return network sits at 0 V, where it is not.
proc clamp::leak_deck {options cells side rung steps} {
    variable sides
    set lines [list "* clamp: $side leakage" \
        ".include [dict get $options header]" ".include [dict get $options wiring path]" \
        [body $cells $side [dict get $sides $side volts]] [pulse::options $rung] \
        ".control" "set num_threads=1" "op" \
        "let leak_ua = i(vreturn) * 1e6" \
        "echo \"leak_ua = \$&leak_ua\"" \
        "quit" ".endc" ".end"]
    return [join $lines \n]\n
}

# The ramp starts at 0 V with every node at 0 (uic), so the trigger starts
# discharged as at a real power-up.
proc clamp::ramp_deck {options cells side ramp rung steps} {
    variable sides
    variable ramp_points
    if {$steps eq ""} {set steps $pulse::step_limit}
    set tstep [expr {$ramp / $ramp_points}]
    set lines [list "* clamp: $side ramp of $ramp s" \
        ".include [dict get $options header]" ".include [dict get $options wiring path]" \
        [body $cells $side "pwl(0 0 $ramp [dict get $sides $side volts])"] [pulse::options $rung] \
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
# The leakage runs and the ramps of each side: {cases results}, the leakage
# on the static ladder and the ramps on the transient one.
proc clamp::run {options} {
    variable ramps
    set cells [netlist::read [dict get $options netlist]]
    netlist::check_values $cells
    set folder [dict get $options dir]
    set leaks [dict create]
    set transients [dict create]
    foreach side [dict get $options only] {
        dict set leaks ${side}_leak [list [file join $folder ${side}_leak] \
            [list clamp::leak_deck $options $cells $side] leak_ua]
        if {[dict get $options measure] eq "leak"} continue
        foreach {ramp name} $ramps {
            dict set transients ${side}_$name [list [file join $folder ${side}_$name] \
                [list clamp::ramp_deck $options $cells $side $ramp] peak_ma $ramp]
        }
    }
    set steps [dict get $options steps]
    set results [pulse::ladder $leaks [pulse::cores] $steps $pulse::static_ladder]
    if {[dict size $transients]} {
        set results [dict merge $results [pulse::ladder $transients [pulse::cores] $steps]]
    }
    return [list [dict merge $leaks $transients] $results]
}

# Figures in the order printed: name -> {value how} or {"" reason}. A
# leakage whose operating point ngspice found by stepping says so.
proc clamp::figures_of {cases results} {
    set figures [dict create]
    foreach key [dict keys $cases] {
        lassign [dict get $results $key] verdict rung values
        set name [expr {[string match *_leak $key] ? "${key}_ua" : "${key}_ma"}]
        if {$verdict ne "ok"} {
            dict set figures $name [list "" [join $values "; "]]
            continue
        }
        set value [dict get $values [expr {[string match *_leak $key] ? "leak_ua" : "peak_ma"}]]
        set how $rung
        set log [file join [lindex [dict get $cases $key] 0] $key.$rung.log]
        if {[string match *_leak $key] && ![catch {open $log} channel]} {
            if {[regexp -line {singular matrix} [read $channel]]} {
                set how "$rung, op found by stepping after a singular matrix"
            }
            close $channel
        }
        dict set figures $name [list $value $how]
    }
    return $figures
}

proc clamp::measure {options} {
    figures_of {*}[run $options]
}

# The figures for the worst-case check: name -> {value cases each}.
proc clamp::figures {cases results} {
    recheck::one_run_each [figures_of $cases $results] {apply {name {regsub {_(ua|ma)$} $name ""}}}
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
        puts $out "$name: $how"
    }
    foreach side $run {
        set facts [dict get $sides $side]
        puts $out "$side: [dict get $facts instances] x [dict get $facts cell] on\
            [dict get $facts supply] at [dict get $facts volts] V"
    }
    if {[llength [dict keys $figures *_ramp*]]} {
        puts $out "leakage at the DC operating point; ramps linear from 0 V with every node at 0,\
            over 10 us (_ramp_ma) and 1 us (_ramp_1us_ma); temperature from the header"
    } else {
        puts $out "leakage at the DC operating point; temperature from the header"
    }
    if {[llength $misses]} {
        puts $out "listed misses: [join $misses {, }]"
        return 1
    }
    return 0
}

# RUN
proc clamp::main {argv} {
    set options [options $argv]
    set rows [recheck::bench_rows [recheck::limits [dict get $options config]] clamp]
    lassign [run $options] cases results
    puts stdout [wiring::describe [dict get $options wiring]]
    set code [report stdout [figures_of $cases $results] [dict get $options only]]
    if {[dict get $options measure] eq "leak"} {
        puts stdout "recheck: the leakage runs are the clamp bench's, whose worst-case check covers them (row clamp_recheck)"
        return $code
    }
    recheck::run stdout $rows $cases $results [list clamp::figures $cases] \
        [pulse::cores] [dict get $options steps]
    return $code
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {clamp::main $argv} code]} {
        puts stderr $code
        exit 2
    }
    exit $code
}
