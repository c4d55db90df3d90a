set here [file dirname [file normalize [info script]]]
source [file join $here lib pulse.tcl]
source [file join $here lib netlist.tcl]
source [file join $here lib options.tcl]
source [file join $here lib wiring.tcl]
source [file join $here lib recheck.tcl]

namespace eval tlp {
    # charge of the line in volts, the open-circuit amplitude of the 50 ohm source
    variable levels {10 20 30 50 75 100 150 200 250 300 350 400}
    variable resistance 50
    # 2 ns current rise (10 to 90 %) is 2.2 L/R
    variable inductance 45.5e-9
    variable edge 100e-12
    variable width 100e-9
    variable window {70e-9 90e-9}
    variable tstep 50e-12
    variable tmax 500e-12
    variable target 6
    variable currents {0.5 0p5a 1 1a 2 2a}
    variable sides {
        hv {cell isr_clamp_rc_hv supply vdd33 instances 1}
        lv {cell isr_clamp_rc_lv supply vdd instances 2}
    }
}

# OPTIONS
proc tlp::options {argv} {
    variable levels
    variable sides
    set options [options::parse tlp $argv \
        [dict create levels $levels steps "" only [dict keys $sides] config $recheck::config] {} config]
    if {![llength [dict get $options levels]]} {error "tlp: no charge level given"}
    foreach level [dict get $options levels] {
        if {[pulse::number $level] <= 0} {error "tlp: charge level $level is not above 0 V"}
    }
    foreach side [dict get $options only] {
        if {![dict exists $sides $side]} {error "tlp: unknown side '$side'"}
    }
    dict set options wiring [wiring::prepare $options]
    return $options
}

# CIRCUIT
# No switch: the source's 100 ps edge is far faster than L/R, so the
# inductance alone shapes the current's rise.
proc tlp::body {cells side level} {
    variable sides
    variable resistance
    variable inductance
    variable edge
    variable width
    dict with sides $side {}
    set lines [list "* TLP SOURCE" \
        "Vtlp tlp_source 0 pulse(0 $level 0 $edge $edge $width 1)" \
        "Rtlp tlp_source tlp_line $resistance" \
        "Ltlp tlp_line tlp_rise $inductance" \
        "Vsense tlp_rise zap 0" \
        "* CLAMP"]
    for {set index 1} {$index <= $instances} {incr index} {
        lappend lines [netlist::instance $cells $cell x$side$index [list $supply zap iovss 0]]
    }
    return [join $lines \n]
}

proc tlp::deck {options cells side level rung steps} {
    variable tstep
    variable tmax
    variable width
    variable window
    if {$steps eq ""} {set steps $pulse::step_limit}
    lassign $window from to
    set lines [list "* tlp: $side at $level V" \
        ".include [dict get $options header]" ".include [dict get $options wiring path]" \
        [body $cells $side $level] [pulse::options $rung] \
        ".control" "set num_threads=1" "save v(zap) i(vsense)" "stop after $steps" \
        "tran $tstep $width 0 $tmax uic" \
        "let pulse_points = length(time)" \
        "let pulse_end = time\[pulse_points - 1\]" \
        "echo \"pulse_end = \$&pulse_end\"" \
        "echo \"pulse_points = \$&pulse_points\"" \
        "meas tran tlp_v avg v(zap) from=$from to=$to" \
        "meas tran tlp_i avg i(vsense) from=$from to=$to" \
        "echo \"tlp_v = \$&tlp_v\"" \
        "echo \"tlp_i = \$&tlp_i\"" \
        "quit" ".endc" ".end"]
    return [join $lines \n]\n
}

# SWEEP
# One case for each side and charge level, each in its own folder.
proc tlp::cases {options} {
    variable width
    set cells [netlist::read [dict get $options netlist]]
    netlist::check_values $cells
    set cases [dict create]
    foreach side [dict get $options only] {
        foreach level [dict get $options levels] {
            set case ${side}_${level}v
            dict set cases $case [list [file join [dict get $options dir] $case] \
                [list tlp::deck $options $cells $side $level] {tlp_v tlp_i} $width]
        }
    }
    return $cases
}

proc tlp::sweep {options} {
    pulse::ladder [cases $options] [pulse::cores] [dict get $options steps]
}

# {current voltage} of each finished case of a side
proc tlp::points {results side} {
    set points {}
    foreach key [dict keys $results] {
        if {![string match ${side}_* $key]} continue
        lassign [dict get $results $key] verdict method values
        if {$verdict ne "ok"} continue
        lappend points [list [dict get $values tlp_i] [dict get $values tlp_v]]
    }
    return $points
}

# The cases whose points give the voltage at a current: the one at it, or
# the two that bracket it.
proc tlp::bracket {results side current} {
    set points {}
    foreach key [dict keys $results] {
        if {![string match ${side}_* $key]} continue
        lassign [dict get $results $key] verdict rung values
        if {$verdict ne "ok"} continue
        lappend points [list [dict get $values tlp_i] $key]
    }
    set sorted [lsort -real -index 0 $points]
    foreach point $sorted {
        if {[lindex $point 0] == $current} {return [list [lindex $point 1]]}
    }
    foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
        if {[lindex $low 0] < $current && $current < [lindex $high 0]} {
            return [list [lindex $low 1] [lindex $high 1]]
        }
    }
    return {}
}

# The figures at 6 A for the worst-case check: name -> {value cases each}.
# A case's own point has no bound, so each is empty.
proc tlp::figures {sides results} {
    variable target
    set figures [dict create]
    foreach side $sides {
        set name ${side}_v_at_[format %ga $target]_v
        if {[catch {voltage_at [points $results $side] $target} value]} {set value ""}
        dict set figures $name [dict create value $value cases [bracket $results $side $target] each {}]
    }
    return $figures
}

# Voltage at a current, linear between the two points that bracket it once
# the points are put in order of current.
proc tlp::voltage_at {points current} {
    if {![llength $points]} {error "tlp: no point to read $current A from"}
    set sorted [lsort -real -index 0 $points]
    foreach point $sorted {
        if {[lindex $point 0] == $current} {return [lindex $point 1]}
    }
    foreach low [lrange $sorted 0 end-1] high [lrange $sorted 1 end] {
        lassign $low low_current low_voltage
        lassign $high high_current high_voltage
        if {$low_current < $current && $current < $high_current} {
            set share [expr {($current - $low_current) / ($high_current - $low_current)}]
            return [expr {$low_voltage + $share * ($high_voltage - $low_voltage)}]
        }
    }
    error "tlp: the sweep spans [format %.4g [lindex $sorted 0 0]] to [format %.4g [lindex $sorted end 0]] A, not $current A"
}

# REPORT
proc tlp::report {out results sides} {
    variable window
    variable target
    variable currents
    variable width
    variable resistance
    variable inductance
    lassign $window from to
    puts $out "unpowered; [format %g [expr {$width * 1e9}]] ns pulses of open-circuit amplitude charge_v\
        (a line charged to it) through $resistance ohm and [format %g [expr {$inductance * 1e9}]] nH,\
        for a 2 ns current rise"
    puts $out "quasi-static point: mean voltage across the clamp and mean current from\
        [format %g [expr {$from * 1e9}]] to [format %g [expr {$to * 1e9}]] ns after the start of each pulse"
    puts $out [format "%-4s %10s %12s %12s %-11s" side charge_v current_a voltage_v method]
    set misses {}
    foreach side $sides {
        set rows {}
        foreach key [dict keys $results] {
            if {![string match ${side}_* $key]} continue
            lassign [dict get $results $key] verdict method values
            set level [string range $key [string length ${side}_] end-1]
            if {$verdict ne "ok"} {
                lappend misses $key
                puts $out [format "%-4s %10s missed: %s" $side $level [join $values "; "]]
                continue
            }
            lappend rows [list $level [dict get $values tlp_i] [dict get $values tlp_v] $method]
        }
        foreach row [lsort -real -index 1 $rows] {
            puts $out [format "%-4s %10s %12.4f %12.4f %-11s" {*}[linsert $row 0 $side]]
        }
    }

    set failures {}
    foreach side $sides {
        set points [points $results $side]
        foreach {current label} [concat $target [format %ga $target] $currents] {
            if {[catch {voltage_at $points $current} voltage]} {
                lappend failures "${side}_v_at_${label}_v: $voltage"
                continue
            }
            puts $out "${side}_v_at_${label}_v = [format %.4f $voltage]"
        }
    }
    puts $out "not modelled: snapback and second breakdown are outside the device models"
    foreach failure $failures {puts $out "no figure $failure"}
    if {[llength $misses]} {
        puts $out "listed misses (every solver failed): [join $misses {, }]"
    }
    return [expr {[llength $misses] || [llength $failures]}]
}

# RUN
proc tlp::main {argv} {
    set options [options $argv]
    set rows [recheck::bench_rows [recheck::limits [dict get $options config]] tlp]
    set cases [cases $options]
    set results [pulse::ladder $cases [pulse::cores] [dict get $options steps]]
    puts stdout [wiring::describe [dict get $options wiring]]
    set code [report stdout $results [dict get $options only]]
    recheck::run stdout $rows $cases $results [list tlp::figures [dict get $options only]] \
        [pulse::cores] [dict get $options steps]
    return $code
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tlp::main $argv} code]} {
        puts stderr $code
        exit 2
    }
    exit $code
}
