set here [file dirname [file normalize [info script]]]
source [file join $here lib pulse.tcl]
source [file join $here lib netlist.tcl]
source [file join $here lib options.tcl]
source [file join $here lib recheck.tcl]

namespace eval bias {
    variable cell isr_bias
    # the receiver's NMOS diode holds ibias near 1 V
    variable load_volts 1.0
    variable sweep {3.0 3.6 0.05}
    # ramp time, figure name and the run's length as a multiple of the ramp
    variable ramps {10e-6 start_10us 1e-3 start_1ms}
    variable run_length 2.0
    variable ramp_points 4000
    # Under this the reference counts as never started: 5% of the 20 uA target
    variable floor_ua 1.0
    # held zero-current state: hold time, run after release and largest step
    variable hold {1e-6 20e-6 1e-9}
    variable held_nets {n1 n2}
}

# OPTIONS
proc bias::options {argv} {
    set options [options::parse bias $argv [dict create steps "" config $recheck::config] {vdd33 SIGNOFF_VDD33} config]
    set volts [pulse::number [dict get $options vdd33]]
    if {$volts <= 0 || $volts > 3.6} {error "bias: vdd33 of $volts V is outside 0 to 3.6 V"}
    dict set options vdd33 $volts
    return $options
}

# CIRCUIT
# ibias sources its current into a voltage source held at the load voltage,
# which reads it as the current into its positive node.
proc bias::body {cells supply} {
    variable cell
    variable load_volts
    return [join [list "Vsupply vdd33 0 $supply" "Vload ibias 0 $load_volts" \
        [netlist::instance $cells $cell xbias {ibias ibias vdd33 vdd33 iovss 0}]] \n]
}

proc bias::dc_deck {options cells rung steps} {
    variable sweep
    lassign $sweep from to step
    set lines [list "* bias: operating point and supply sweep" \
        ".include [dict get $options header]" ".include [dict get $options netlist]" \
        [body $cells [dict get $options vdd33]] [pulse::options $rung] \
        ".control" "set num_threads=1" "op" \
        "let ibias_ua = i(vload) * 1e6" "echo \"ibias_ua = \$&ibias_ua\"" \
        "dc vsupply $from $to $step" \
        "let ibias_min_ua = vecmin(i(vload)) * 1e6" "let ibias_max_ua = vecmax(i(vload)) * 1e6" \
        "let sweep_points = length(i(vload))" \
        "echo \"ibias_min_ua = \$&ibias_min_ua\"" "echo \"ibias_max_ua = \$&ibias_max_ua\"" \
        "echo \"sweep_points = \$&sweep_points\"" \
        "quit" ".endc" ".end"]
    return [join $lines \n]\n
}

# The supply ramps from 0 V with every node at 0 (uic) and then holds. The
# waveform goes to a file named after the deck, which start_time reads.
proc bias::ramp_deck {options cells ramp rung steps} {
    variable ramp_points
    variable run_length
    set stop [expr {$ramp * $run_length}]
    set tstep [expr {$ramp / $ramp_points}]
    transient "* bias: supply ramp of $ramp s" [list [dict get $options header] [dict get $options netlist]] \
        [body $cells "pwl(0 0 $ramp [dict get $options vdd33])"] "tran $tstep $stop 0 $tstep uic" $rung $steps
}

# The current into Vload goes to current.RUNG.txt in the run's folder.
proc bias::transient {title includes circuit tran rung steps} {
    if {$steps eq ""} {set steps $pulse::step_limit}
    set lines [list $title]
    foreach file $includes {lappend lines ".include $file"}
    lappend lines $circuit [pulse::options $rung] \
        ".control" "set num_threads=1" "save i(vload)" "stop after $steps" $tran \
        "let pulse_points = length(time)" \
        "let pulse_end = time\[pulse_points - 1\]" \
        "echo \"pulse_end = \$&pulse_end\"" \
        "echo \"pulse_points = \$&pulse_points\"" \
        "let final_ua = i(vload)\[pulse_points - 1\] * 1e6" \
        "echo \"final_ua = \$&final_ua\"" \
        "set wr_singlescale" \
        "wrdata current.$rung.txt i(vload)" \
        "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# HELD START
# The loop's zero-current state is forced with vdd33 already steady: n1 held
# at iovss and n2 at vdd33 through switches, then released. The two nets are
# inner nets, so the cell is copied with them as two more ports. The run
# starts from its operating point with the switches closed, not from uic.
proc bias::held_cell {cells} {
    variable cell
    variable held_nets
    set lines [dict get $cells $cell lines]
    foreach net $held_nets {
        set found 0
        foreach tokens $lines {
            if {[lsearch -exact [lrange $tokens 1 end] $net] >= 0} {set found 1; break}
        }
        if {!$found} {error "bias: $cell has no net $net to hold"}
    }
    set text [list ".subckt ${cell}_held [join [dict get $cells $cell ports]] [join $held_nets]"]
    foreach tokens $lines {lappend text [join $tokens]}
    lappend text ".ends ${cell}_held"
    return [join $text \n]\n
}

proc bias::held_deck {options cells held_path rung steps} {
    variable cell
    variable load_volts
    variable hold
    lassign $hold release after tmax
    set instance [netlist::instance $cells $cell xbias {ibias ibias vdd33 vdd33 iovss 0}]
    set instance "[lrange $instance 0 end-1] n1 n2 ${cell}_held"
    set circuit [join [list "Vsupply vdd33 0 [dict get $options vdd33]" "Vload ibias 0 $load_volts" $instance \
        "Vhold hold 0 pwl(0 1 $release 1 [expr {$release + 1e-9}] 0)" \
        "Sn1 n1 0 hold 0 hold_switch" "Sn2 n2 vdd33 hold 0 hold_switch" \
        ".model hold_switch sw vt=0.5 vh=0 ron=10 roff=1e15"] \n]
    transient "* bias: start from the held zero-current state" [list [dict get $options header] $held_path] \
        $circuit "tran $tmax [expr {$release + $after}] 0 $tmax" $rung $steps
}

# The waveform from the release on, with time counted from it.
proc bias::after_release {times currents release} {
    set kept_times {}
    set kept_currents {}
    foreach time $times current $currents {
        if {$time < $release} continue
        lappend kept_times [expr {$time - $release}]
        lappend kept_currents $current
    }
    if {[llength $kept_times] < 2} {error "bias: fewer than two points after the release at $release s"}
    return [list $kept_times $kept_currents]
}

# START TIME
# Reads a waveform of time and current, one pair a line.
proc bias::waveform {path} {
    if {![file readable $path]} {error "bias: cannot read the waveform $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set times {}
    set currents {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
            || ![string is double -strict [lindex $words 1]]} {
            error "bias: $path:$number: unreadable line '$line'"
        }
        if {[llength $times] && [lindex $words 0] <= [lindex $times end]} {
            error "bias: $path:$number: time does not advance"
        }
        lappend times [lindex $words 0]
        lappend currents [lindex $words 1]
    }
    if {[llength $times] < 2} {error "bias: $path holds fewer than two points"}
    return [list $times $currents]
}

# The last upward crossing of 90% of the final current, interpolated, as
# {microseconds note}. A reference that never starts reads as the run's
# length, which no bound allows.
proc bias::start_time {times currents} {
    variable floor_ua
    set final [lindex $currents end]
    set stop [lindex $times end]
    if {$final * 1e6 < $floor_ua} {
        return [list [expr {$stop * 1e6}] "the current ends at [format %.3g [expr {$final * 1e6}]] uA,\
            under $floor_ua uA: not started by the run's end"]
    }
    set target [expr {0.9 * $final}]
    set found ""
    for {set i 1} {$i < [llength $times]} {incr i} {
        set a [lindex $currents [expr {$i - 1}]]
        set b [lindex $currents $i]
        if {$a < $target && $b >= $target} {
            set ta [lindex $times [expr {$i - 1}]]
            set tb [lindex $times $i]
            set found [expr {$ta + ($target - $a) / ($b - $a) * ($tb - $ta)}]
        }
    }
    if {$found eq ""} {
        if {[lindex $currents 0] >= $target} {error "bias: the current starts above 90% of its final value"}
        error "bias: no crossing of 90% of the final current"
    }
    return [list [expr {$found * 1e6}] ""]
}

# MEASURE
# The operating point and supply sweep on the static ladder, the ramps and
# the held start on the transient one: {cases results}. A cell without the
# held nets leaves start_held a miss.
proc bias::run {options} {
    variable cell
    variable hold
    variable ramps
    variable run_length
    set cells [netlist::read [dict get $options netlist]]
    netlist::check_values $cells
    if {![dict exists $cells $cell]} {error "bias: no subcircuit $cell in [dict get $options netlist]"}
    set folder [dict get $options dir]
    set steps [dict get $options steps]

    set static [dict create dc [list [file join $folder dc] [list bias::dc_deck $options $cells] \
        {ibias_ua ibias_min_ua ibias_max_ua sweep_points}]]
    set cases [dict create]
    foreach {ramp name} $ramps {
        dict set cases $name [list [file join $folder $name] [list bias::ramp_deck $options $cells $ramp] \
            final_ua [expr {$ramp * $run_length}]]
    }
    lassign $hold release after
    set held_folder [file join $folder start_held]
    set held_path [file join $held_folder held.spice]
    if {[catch {held_cell $cells} held]} {
        set held_reason $held
    } else {
        set held_reason ""
        file mkdir $held_folder
        set channel [open $held_path w]
        puts -nonewline $channel $held
        close $channel
        dict set cases start_held [list $held_folder [list bias::held_deck $options $cells $held_path] \
            final_ua [expr {$release + $after}]]
    }

    set results [pulse::ladder $static [pulse::cores] $steps $pulse::static_ladder]
    set results [dict merge $results [pulse::ladder $cases [pulse::cores] $steps]]
    if {$held_reason ne ""} {dict set results start_held [list miss "" [list $held_reason]]}
    return [list [dict merge $static $cases] $results]
}

# Figures in the order printed: name -> {value note} or {"" reason}, the
# note naming the rung.
proc bias::figures_of {cases results} {
    variable hold
    variable ramps
    variable sweep
    set figures [dict create]
    set names {ibias_ua ibias_min_ua ibias_max_ua}
    lassign [dict get $results dc] verdict rung values
    set reason [expr {$verdict eq "ok" ? "" : [join $values "; "]}]
    lassign $sweep from to step
    set expected [expr {int(round(($to - $from) / $step)) + 1}]
    if {$reason eq "" && [dict get $values sweep_points] != $expected} {
        set reason "the sweep has [dict get $values sweep_points] points, not $expected"
    }
    foreach name $names {
        if {$reason eq ""} {
            dict set figures $name [list [dict get $values $name] $rung]
        } else {
            dict set figures $name [list "" $reason]
        }
    }

    lassign $hold release
    foreach name [concat [dict values $ramps] start_held] {
        lassign [dict get $results $name] verdict rung values
        if {$verdict ne "ok"} {
            dict set figures ${name}_us [list "" [join $values "; "]]
            continue
        }
        set path [file join [lindex [dict get $cases $name] 0] current.$rung.txt]
        if {[catch {
            set trace [waveform $path]
            if {$name eq "start_held"} {set trace [after_release {*}$trace $release]}
            start_time {*}$trace
        } start]} {
            dict set figures ${name}_us [list "" $start]
        } else {
            lassign $start value note
            dict set figures ${name}_us [list $value [string trim "$rung $note"]]
        }
    }
    return $figures
}

proc bias::measure {options} {
    figures_of {*}[run $options]
}

# The figures for the worst-case check: name -> {value cases each}, each
# set by the one run that gives it.
proc bias::figures {cases results} {
    recheck::one_run_each [figures_of $cases $results] \
        {apply {name {expr {[string match ibias_* $name] ? "dc" : [regsub {_us$} $name ""]}}}}
}

# REPORT
proc bias::report {out figures vdd33} {
    variable hold
    variable load_volts
    variable sweep
    set misses {}
    dict for {name figure} $figures {
        lassign $figure value note
        if {$value eq ""} {
            lappend misses $name
            puts $out "no figure $name: $note"
            continue
        }
        puts $out "$name = [format %.6g $value]"
        puts $out "$name: $note"
    }
    lassign $sweep from to step
    puts $out "ibias sources its current into $load_volts V; ibias_ua at vdd33 $vdd33 V,\
        the least and most over vdd33 from $from to $to V in $step V steps"
    puts $out "start times from a linear vdd33 ramp from 0 V with every node at 0, to 90% of the current\
        at the end of a run twice the ramp's length"
    lassign $hold release after
    puts $out "start_held_us from the release of n1 at iovss and n2 at vdd33, held [expr {$release * 1e6}] us\
        with vdd33 steady, to 90% of the current [expr {$after * 1e6}] us later"
    if {[llength $misses]} {
        puts $out "listed misses: [join $misses {, }]"
        return 1
    }
    return 0
}

# RUN
proc bias::main {argv} {
    set options [options $argv]
    set rows [recheck::bench_rows [recheck::limits [dict get $options config]] bias]
    lassign [run $options] cases results
    set code [report stdout [figures_of $cases $results] [dict get $options vdd33]]
    recheck::run stdout $rows $cases $results [list bias::figures $cases] \
        [pulse::cores] [dict get $options steps]
    return $code
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bias::main $argv} code]} {
        puts stderr $code
        exit 2
    }
    exit $code
}
