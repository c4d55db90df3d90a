package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches tlp.tcl]
source [file join $root benches lib corners.tcl]
source [file join $root tests lib solvers.tcl]
set work [file join $root build tests tlp]
file delete -force $work
file mkdir $work
set header [corners::header [file join $work header.spice] tt]
set cases [file join $root tests cases]

proc sweep_of {name netlist args} {
    tlp::sweep [tlp::options [concat [list --header $::header --dir [file join $::work $name] \
        --netlist [file join $::cases $netlist.spice]] $args]]
}

# Runs one deck in its own folder and returns ngspice's output; a failed run fails.
proc spice {name deck} {
    set folder [file join $::work $name]
    file mkdir $folder
    pulse::spiceinit $folder
    set path [file join $folder $name.cir]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    lassign [dict get [pulse::run_all [list $name $path] 1] $name] status text
    set channel [open [file join $folder $name.log] w]
    puts -nonewline $channel $text
    close $channel
    set reason [pulse::fault $status $text]
    if {$reason ne ""} {error $reason}
    return $text
}

# The bench as signoff runs it: {exit output}.
proc bench {environment args} {
    set code [catch {exec env {*}$environment tclsh [file join $::root benches tlp.tcl] {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list $code $output]
}

proc report_of {results sides} {
    set path [file join $::work report.txt]
    set channel [open $path w]
    set code [tlp::report $channel $results $sides]
    close $channel
    set channel [open $path]
    set text [read $channel]
    close $channel
    list $code $text
}

proc point {current voltage} {
    list ok gear [dict create tlp_i $current tlp_v $voltage pulse_end 100e-9 pulse_points 2000]
}

# HAND CHECKS
# The on-resistance of the sweep between 4 and 6 A against one finger of the
# clamp FET with its gate on its drain, at the same current per finger: its
# dV/dI over the finger count.
proc finger_resistance {model width length fingers} {
    set low [expr {4.0 / $fingers}]
    set high [expr {6.0 / $fingers}]
    set deck [join [list "* one finger of $model" ".include $::header" \
        "Ifinger 0 drain dc $low" \
        "Xfinger drain drain 0 0 $model w=${width}e-6 l=${length}e-6 ng=1" \
        ".control" "set num_threads=1" \
        "op" "let v_low = v(drain)" "echo \"v_low = \$&v_low\"" \
        "alter ifinger dc = $high" \
        "op" "let v_high = v(drain)" "echo \"v_high = \$&v_high\"" \
        "quit" ".endc" ".end"] \n]
    set values [pulse::parse [spice finger_$model $deck] {v_low v_high}]
    expr {([dict get $values v_high] - [dict get $values v_low]) / ($high - $low) / $fingers}
}

proc sweep_resistance {results side} {
    set points [tlp::points $results $side]
    expr {([tlp::voltage_at $points 6] - [tlp::voltage_at $points 4]) / 2.0}
}

proc within {value reference share} {
    set ratio [expr {$value / $reference}]
    expr {abs($ratio - 1) < $share ? 1 : "ratio [format %.3f $ratio]"}
}

set provisional [sweep_of provisional clamp_cells]

test tlp-1 {hv on-resistance from 4 to 6 A against 200 fingers of 50 um} -body {
    within [sweep_resistance $provisional hv] [finger_resistance sg13_hv_nmos 50 0.45 200] 0.15
} -result 1

test tlp-2 {lv on-resistance from 4 to 6 A against twice 180 fingers of 25 um} -body {
    within [sweep_resistance $provisional lv] [finger_resistance sg13_lv_nmos 25 0.13 360] 0.15
} -result 1

# The drawn cells' schematics, as xschem writes them, with no wiring.
set drawn_netlist [file join $work drawn.spice]
exec cat [file join $root build xschem isr_clamp_rc_hv.spice] [file join $root build xschem isr_clamp_rc_lv.spice] > $drawn_netlist
set drawn [tlp::sweep [tlp::options [list --header $header --dir [file join $work drawn] \
    --netlist $drawn_netlist --levels {150 200 250 300 350}]]]

test tlp-1d {the drawn hv clamp's on-resistance from 4 to 6 A against 240 fingers of 50 um} -body {
    within [sweep_resistance $drawn hv] [finger_resistance sg13_hv_nmos 50 0.45 240] 0.15
} -result 1

test tlp-2d {the drawn lv pair's on-resistance from 4 to 6 A against twice 180 fingers of 25 um} -body {
    within [sweep_resistance $drawn lv] [finger_resistance sg13_lv_nmos 25 0.13 360] 0.15
} -result 1

test tlp-3 {every level of the provisional sweep finished, the last past 6 A on each side} -body {
    set finished 0
    dict for {key result} $provisional {
        if {[lindex $result 0] eq "ok"} {incr finished}
    }
    list $finished [expr {[lindex [lsort -real -index 0 [tlp::points $provisional hv]] end 0] > 6}] \
        [expr {[lindex [lsort -real -index 0 [tlp::points $provisional lv]] end 0] > 6}]
} -result {24 1 1}

# The pulse into resistors: the quasi-static point is I R with I = V / (50 + R),
# and the current rises in 2.2 L / (50 + R), close to 2 ns.
test tlp-4 {pulse into 1 ohm: 6 V at 6 A on each side, 0.5 V at 0.5 A} -body {
    lassign [report_of [sweep_of resistors clamp_resistors] {hv lv}] code text
    list $code [regexp -all -inline -line {^(?:hv|lv)_v_at_(?:6|0p5)a_v = \S+$} $text]
} -result {0 {{hv_v_at_6a_v = 6.0000} {hv_v_at_0p5a_v = 0.5000} {lv_v_at_6a_v = 6.0000} {lv_v_at_0p5a_v = 0.5000}}}

test tlp-5 {current rise of the pulse into 1 ohm, 10 to 90 %} -setup {
    # crossing times need the print step as the largest step
    set bench_tmax $tlp::tmax
    set tlp::tmax $tlp::tstep
} -cleanup {
    set tlp::tmax $bench_tmax
} -body {
    set options [tlp::options [list --header $header --dir $work --netlist [file join $cases clamp_resistors.spice]]]
    set cells [netlist::read [dict get $options netlist]]
    set plateau [expr {300.0 / 51}]
    set deck [tlp::deck $options $cells hv 300 gear-klu ""]
    set deck [string map [list "quit\n" [join [list \
        "meas tran edge_low when i(vsense)=[expr {0.1 * $plateau}] rise=1" \
        "meas tran edge_high when i(vsense)=[expr {0.9 * $plateau}] rise=1" \
        "echo \"rise_low = \$&edge_low\"" "echo \"rise_high = \$&edge_high\"" "quit\n"] \n]] $deck]
    set values [pulse::parse [spice rise $deck] {rise_low rise_high}]
    set rise [expr {[dict get $values rise_high] - [dict get $values rise_low]}]
    list [within $rise 2e-9 0.05] [within $rise [expr {2.2 * 45.5e-9 / 51}] 0.05]
} -result {1 1}

# INTERPOLATION
test tlp-6 {the bracket around the current is used, with the points in either order} -body {
    set points {{0.4 1.0} {3.0 2.0} {5.0 4.0} {7.0 5.0}}
    list [tlp::voltage_at $points 6] [tlp::voltage_at [lreverse $points] 6] \
        [tlp::voltage_at $points 4] [tlp::voltage_at [lreverse $points] 0.5]
} -result {4.5 4.5 3.0 1.0384615384615385}

test tlp-7 {a voltage that falls between two points is read from their own bracket} -body {
    set points {{7.0 3.0} {1.0 1.0} {5.0 4.0}}
    list [tlp::voltage_at $points 6] [tlp::voltage_at [lreverse $points] 6]
} -result {3.5 3.5}

test tlp-8 {a sweep that stops at 5.999 A fails, one at 6.001 A does not} -body {
    list [catch {tlp::voltage_at {{1.0 1.0} {5.999 3.0}} 6} message] $message \
        [format %.4f [tlp::voltage_at {{1.0 1.0} {6.001 3.0}} 6]]
} -result {1 {tlp: the sweep spans 1 to 5.999 A, not 6 A} 2.9996}

test tlp-9 {a sweep that starts at 0.501 A has no point at 0.5 A} -body {
    tlp::voltage_at {{0.501 1.0} {7.0 3.0}} 0.5
} -returnCodes error -result {tlp: the sweep spans 0.501 to 7 A, not 0.5 A}

test tlp-10 {a point on the current itself is taken as it is, and no point fails} -body {
    list [tlp::voltage_at {{6 3.25}} 6] [tlp::voltage_at {{1 1} {6 3.25} {8 4}} 6] \
        [catch {tlp::voltage_at {} 6} message] $message
} -result {3.25 3.25 1 {tlp: no point to read 6 A from}}

# REPORT
test tlp-11 {a sweep that never reaches 6 A gives no figure and fails} -body {
    set results [dict create hv_10v [point 0.2 1.0] hv_100v [point 2.0 1.9] hv_250v [point 4.9 3.2]]
    lassign [report_of $results hv] code text
    list $code [regexp -all -inline -line {^no figure .*$} $text]
} -result {1 {{no figure hv_v_at_6a_v: tlp: the sweep spans 0.2 to 4.9 A, not 6 A}}}

test tlp-12 {a missed level is listed and fails the bench} -body {
    set results [dict create hv_10v [point 0.2 1.0] hv_300v {miss {} {{gear: x} {trap: y}}} hv_400v [point 7.9 4.4]]
    lassign [report_of $results hv] code text
    list $code [regexp -all -inline -line {^(?:listed misses|hv   .*missed).*$} $text]
} -result {1 {{hv          300 missed: gear: x; trap: y} {listed misses (every solver failed): hv_300v}}}

test tlp-13 {the report states its window and the models' limits} -body {
    set results [dict create hv_10v [point 0.2 1.0] hv_400v [point 7.9 4.4]]
    lassign [report_of $results hv] code text
    list $code [regexp -line {^quasi-static point: .* from 70 to 90 ns after the start} $text] \
        [regexp -line {^not modelled: snapback and second breakdown} $text]
} -result {0 1 1}

# NGSPICE OUTPUT
test tlp-14 {a garbled or missing figure in ngspice's output fails} -body {
    list [tlp_outcome "pulse_end = 1e-07\npulse_points = 2000\ntlp_v = 3.5.1\ntlp_i = 6\n"] \
        [tlp_outcome "pulse_end = 1e-07\npulse_points = 2000\ntlp_v = 3.5\n"] \
        [tlp_outcome "pulse_end = 1e-07\npulse_points = 2000\ntlp_v = \$&tlp_v\ntlp_i = 6\n"]
} -setup {
    proc tlp_outcome {text} {pulse::outcome 0 $text {tlp_v tlp_i} 100e-9}
} -result {{fail {pulse: not a number: '3.5.1'}} {fail {pulse: no value for tlp_i}} {fail {pulse: not a number: '$&tlp_v'}}}

test tlp-15 {a run that stopped just short of the pulse's 100 ns fails, one that reached it passes} -body {
    list [lindex [pulse::outcome 0 "pulse_end = 9.999e-08\npulse_points = 2000\ntlp_v = 1\ntlp_i = 1\n" {tlp_v tlp_i} 100e-9] 0] \
        [lindex [pulse::outcome 0 "pulse_end = 1e-07\npulse_points = 2000\ntlp_v = 1\ntlp_i = 1\n" {tlp_v tlp_i} 100e-9] 0]
} -result {fail ok}

# COMMAND
test tlp-16 {run as signoff runs it, from its variables} -body {
    lassign [bench [list SIGNOFF_HEADER=$header SIGNOFF_DIR=[file join $work signoff] \
        SIGNOFF_NETLIST=[file join $cases clamp_resistors.spice]] --levels {10 400}] code output
    list $code [regexp -all -inline -line {^\S+ = \S+$} $output]
} -result {0 {{hv_v_at_6a_v = 6.0000} {hv_v_at_0p5a_v = 0.5000} {hv_v_at_1a_v = 1.0000} {hv_v_at_2a_v = 2.0000} {lv_v_at_6a_v = 6.0000} {lv_v_at_0p5a_v = 0.5000} {lv_v_at_1a_v = 1.0000} {lv_v_at_2a_v = 2.0000} {recheck_apart_pct = 0.000000}}}

test tlp-17 {levels that stop short of 6 A fail the command} -body {
    lassign [bench {} --header $header --dir [file join $work short] \
        --netlist [file join $cases clamp_resistors.spice] --levels {10 250} --only hv] code output
    list $code [regexp -inline -line {^no figure.*$} $output]
} -result {1 {{no figure hv_v_at_6a_v: tlp: the sweep spans 0.1961 to 4.902 A, not 6 A}}}

test tlp-18 {a netlist ngspice cannot read fails the command, each level listed} -body {
    lassign [bench {} --header $header --dir [file join $work garbled] \
        --netlist [file join $cases clamp_garbled.spice] --levels {10 400}] code output
    list $code [regexp -inline -line {^listed misses.*$} $output]
} -result {1 {{listed misses (every solver failed): hv_10v, hv_400v, lv_10v, lv_400v}}}

test tlp-19 {a missing netlist fails} -body {
    bench {} --header $header --dir $work --netlist [file join $work none.spice]
} -match glob -result {2 {tlp: cannot read */none.spice}}

test tlp-20 {a netlist without the lv cell fails} -body {
    bench {} --header $header --dir $work --netlist [file join $cases clamp_hv_only.spice]
} -result {2 {netlist: no subcircuit isr_clamp_rc_lv}}

test tlp-21 {a cell whose ports differ from the bench's nets fails} -body {
    bench {} --header $header --dir $work --netlist [file join $cases clamp_swapped_ports.spice]
} -result {2 {netlist: no net for port vss of isr_clamp_rc_lv}}

test tlp-22 {no header, a garbled level or an unknown side fails} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {unset env($name)}
    set netlist [file join $cases clamp_cells.spice]
    set messages {}
    foreach arguments [list [list --netlist $netlist --dir $work] \
            [list --header $header --netlist $netlist --dir $work --levels {10 30V}] \
            [list --header $header --netlist $netlist --dir $work --only mv]] {
        catch {tlp::options $arguments} message
        lappend messages $message
    }
    array set env $saved
    set messages
} -result {{tlp: no header given} {pulse: not a number: '30V'} {tlp: unknown side 'mv'}}

test tlp-23 {a netlist value that ngspice would read only in part fails} -body {
    bench {} --header $header --dir $work --netlist [file join $cases clamp_garbled_width.spice]
} -result {2 {netlist: unreadable value w=45#0e-6 in isr_clamp_rc_lv}}

# SOLVERS
test tlp-solvers {the hv sweep of the provisional cells on KLU and on the default solver: every printed figure within 0.1%} -body {
    solvers::both [file join $root benches tlp.tcl] tlp [list --header $header --dir [file join $work solvers] \
        --netlist [file join $cases clamp_cells.spice] --only hv]
} -result {0 0 4 {}}

cleanupTests
