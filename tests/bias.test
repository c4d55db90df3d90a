package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches bias.tcl]
source [file join $root benches lib corners.tcl]
source [file join $root tests lib solvers.tcl]
set work [file join $root build tests bias]
file delete -force $work
file mkdir $work
set header [corners::header [file join $work header.spice] tt]
set cases [file join $root tests cases]
set schematic [file join $root build xschem isr_bias.spice]

proc value_of {figures name} {
    lassign [dict get $figures $name] value note
    if {$value eq ""} {error "no $name: $note"}
    return $value
}

# The bench as signoff runs it: {exit output}.
proc bench {environment args} {
    set code [catch {exec env {*}$environment tclsh [file join $::root benches bias.tcl] {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list $code $output]
}

proc write_case {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A waveform with a crossing of 90% of its final 20 uA at time t (us).
proc ramp_case {name t} {
    set crossing [expr {$t * 1e-6}]
    set lines {}
    foreach {time current} [list 0 0 [expr {$crossing - 1e-6}] 8e-6 $crossing 18e-6 \
            [expr {$crossing + 1e-6}] 20e-6 [expr {$crossing + 100e-6}] 20e-6] {
        lappend lines "$time $current"
    }
    write_case $name [join $lines \n]\n
}

# HAND CHECK
# The loop holds Vgs1 = Vgs2 + I R, so I = (Vgs1 - Vgs2) / R. A second run
# drives M1 alone, and M2 with R1 in its source, each with the current that
# the bench reads out of ibias, and gives Vgs1, Vgs2 and R.
proc loop_current {netlist current} {
    set cells [netlist::read $netlist]
    set sizes [dict create]
    foreach tokens [dict get $cells isr_bias lines] {
        set name [lindex $tokens 0]
        if {$name ni {xm1 xm2 xr1}} continue
        foreach token $tokens {
            if {[regexp {^(w|l|ng)=(.*)$} $token -> key value]} {dict set sizes $name $key $value}
        }
    }
    foreach name {xm1 xm2 xr1} {
        if {![dict exists $sizes $name]} {error "no $name in $netlist"}
    }
    set m1 [dict get $sizes xm1]
    set m2 [dict get $sizes xm2]
    set r1 [dict get $sizes xr1]
    set deck [join [list "* loop equation" ".include $::header" \
        "Ione 0 d1 $current" "Xone d1 d1 0 0 sg13_hv_nmos w=[dict get $m1 w] l=[dict get $m1 l] ng=[dict get $m1 ng]" \
        "Itwo 0 d2 $current" "Xtwo d2 d2 ns 0 sg13_hv_nmos w=[dict get $m2 w] l=[dict get $m2 l] ng=[dict get $m2 ng]" \
        "Xres ns 0 0 rppd w=[dict get $r1 w] l=[dict get $r1 l]" \
        ".control" "set num_threads=1" "op" \
        "let vgs_one = v(d1)" "let vgs_two = v(d2) - v(ns)" "let ohms = v(ns) / $current" \
        "echo \"vgs_one = \$&vgs_one\"" "echo \"vgs_two = \$&vgs_two\"" "echo \"ohms = \$&ohms\"" \
        "quit" ".endc" ".end"] \n]
    set folder [file join $::work loop_[format %.0f [expr {$current * 1e9}]]]
    file mkdir $folder
    pulse::spiceinit $folder
    set path [file join $folder loop.cir]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    lassign [dict get [pulse::run_all [list loop $path] 1] loop] status text
    set reason [pulse::fault $status $text]
    if {$reason ne ""} {error $reason}
    set values [pulse::parse $text {vgs_one vgs_two ohms}]
    expr {([dict get $values vgs_one] - [dict get $values vgs_two]) / [dict get $values ohms]}
}

proc within {value reference share} {
    set ratio [expr {$value / $reference}]
    expr {abs($ratio - 1) < $share ? 1 : "ratio [format %.3f $ratio]"}
}

set figures [bias::measure [bias::options [list --header $header --netlist $schematic \
    --dir [file join $work schematic] --vdd33 3.3]]]

test bias-1 {ibias at tt against the loop equation from the two NMOS' own Vgs} -body {
    set current [expr {[value_of $figures ibias_ua] * 1e-6}]
    within [loop_current $schematic $current] $current 0.15
} -result 1

test bias-2 {the same equation refuses twice the current} -body {
    set current [expr {2 * [value_of $figures ibias_ua] * 1e-6}]
    string match ratio* [within [loop_current $schematic $current] $current 0.15]
} -result 1

test bias-3 {every figure of the schematic is there, the sweep holds the corner's value, and the slow ramp is slower} -body {
    set ibias [value_of $figures ibias_ua]
    list [expr {[value_of $figures ibias_min_ua] <= $ibias && $ibias <= [value_of $figures ibias_max_ua]}] \
        [expr {[value_of $figures start_1ms_us] > 10 * [value_of $figures start_10us_us]}]
} -result {1 1}

# START TIME
test bias-4 {a crossing just past the 1 ms ramp's bound reads past it, one just inside reads inside} -body {
    set past [lindex [bias::start_time {*}[bias::waveform [ramp_case past.txt 1000.5]]] 0]
    set inside [lindex [bias::start_time {*}[bias::waveform [ramp_case inside.txt 999.5]]] 0]
    list [format %.2f $past] [expr {$past > 1000}] [expr {$inside < 1000}]
} -result {1000.50 1 1}

test bias-5 {the last crossing counts, whichever of two comes first} -body {
    set dip [write_case dip.txt "0 0\n5e-6 19e-6\n6e-6 5e-6\n8e-6 19e-6\n20e-6 20e-6\n"]
    set rise [write_case rise.txt "0 0\n5e-6 5e-6\n6e-6 19e-6\n8e-6 5e-6\n20e-6 20e-6\n"]
    list [format %.3f [lindex [bias::start_time {*}[bias::waveform $dip]] 0]] \
        [format %.3f [lindex [bias::start_time {*}[bias::waveform $rise]] 0]]
} -result {7.857 18.400}

test bias-6 {a reference that never starts reads as the run's length} -body {
    set dead [write_case dead.txt "0 0\n1e-6 1e-9\n2e-3 0.5e-6\n"]
    lassign [bias::start_time {*}[bias::waveform $dead]] value note
    list [format %.1f $value] [string match "*not started*" $note]
} -result {2000.0 1}

test bias-7 {a garbled, unordered or missing waveform fails} -body {
    set results {}
    foreach text [list "0 0\n1e-6 1.0e-5 x\n" "0 0\n1e-6 nan-ish\n" "0 0\n2e-6 1e-5\n1e-6 2e-5\n" "0 0\n"] name {a b c d} {
        lappend results [catch {bias::waveform [write_case garbled_$name.txt $text]}]
    }
    lappend results [catch {bias::waveform [file join $::work nothing.txt]}]
} -result {1 1 1 1 1}

# HELD START
# The same start from the held state at a step five times finer, and the
# schematic without its start-up branch M8, which must never start.
proc held_start {netlist folder {tmax ""}} {
    set saved $bias::hold
    if {$tmax ne ""} {lset bias::hold 2 $tmax}
    try {
        bias::measure [bias::options [list --header $::header --netlist $netlist --dir [file join $::work $folder] --vdd33 3.3]]
    } finally {
        set bias::hold $saved
    }
}

proc without_startup {} {
    set channel [open $::schematic]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -nocase -regexp $lines {^xm8 }]
    if {[llength $kept] != [llength $lines] - 1} {error "no single XM8 line in $::schematic"}
    write_case no_startup.spice [join $kept \n]
}

test bias-12 {the held start at tt, and a step five times finer holds it within 5%} -body {
    set start [value_of $figures start_held_us]
    set finer [value_of [held_start $schematic finer 2e-10] start_held_us]
    list [expr {$start < 10}] [within $finer $start 0.05]
} -result {1 1}

test bias-13 {without M8 the held loop never starts and reads the run's length} -body {
    set dead [held_start [without_startup] no_startup]
    lassign [dict get $dead start_held_us] value note
    list [format %.1f $value] [string match "*not started*" $note]
} -result {20.0 1}

test bias-17 {the held start reads the same with the cell's ports in another order} -body {
    set channel [open $schematic]
    set text [read $channel]
    close $channel
    set count [regsub -nocase -line {^(\.subckt isr_bias) ibias vdd33 iovss$} $text {\1 iovss ibias vdd33} text]
    if {$count != 1} {error "no .subckt line with ports ibias vdd33 iovss in $schematic"}
    set reordered [write_case reordered.spice $text]
    within [value_of [held_start $reordered reordered] start_held_us] [value_of $figures start_held_us] 0.01
} -result 1

test bias-14 {a cell without the held nets fails} -body {
    set cells [netlist::read [write_case no_n2.spice ".subckt isr_bias ibias vdd33 iovss\nXM1 n1 n1 iovss iovss sg13_hv_nmos w=2e-6 l=1e-6\n.ends\n"]]
    list [catch {bias::held_cell $cells} message] $message
} -result {1 {bias: isr_bias has no net n2 to hold}}

test bias-15 {a crossing just past 10 us after the release reads past it, one just inside reads inside} -body {
    set results {}
    foreach t {11.05 10.95} {
        lassign [bias::waveform [ramp_case held_$t.txt $t]] times currents
        lappend results [format %.2f [lindex [bias::start_time {*}[bias::after_release $times $currents 1e-6]] 0]]
    }
    set results
} -result {10.05 9.95}

test bias-16 {a waveform that ends before the release fails} -body {
    lassign [bias::waveform [write_case early.txt "0 0\n0.5e-6 1e-9\n"]] times currents
    catch {bias::after_release $times $currents 1e-6}
} -result 1

# THE COMMAND
test bias-8 {run as signoff runs it, from its variables} -body {
    lassign [bench [list SIGNOFF_HEADER=$header SIGNOFF_DIR=[file join $work signoff] \
        SIGNOFF_NETLIST=$schematic SIGNOFF_VDD33=3.3 ISR_JOBS=1]] code output
    list $code [regexp -all -line {^(ibias_ua|ibias_min_ua|ibias_max_ua|start_10us_us|start_1ms_us|start_held_us) = [0-9.e+-]+$} $output]
} -result {0 6}

test bias-9 {a netlist ngspice cannot run, or cannot read, fails the command} -body {
    set unknown [write_case unknown.spice ".subckt isr_bias ibias vdd33 iovss\nXM1 ibias vdd33 iovss iovss nokit_nmos w=4e-6 l=1e-6\n.ends\n"]
    set garbled [write_case garbled.spice ".subckt isr_bias ibias vdd33 iovss\nXM1 n1 n1 iovss iovss sg13_hv_nmos w=4#0e-6 l=1e-6\n.ends\n"]
    set results {}
    lassign [bench {} --header $header --dir [file join $work unknown] --netlist $unknown --vdd33 3.3] code output
    lappend results $code [string match "*listed misses: ibias_ua, ibias_min_ua, ibias_max_ua, start_10us_us, start_1ms_us, start_held_us*" $output]
    lappend results [lindex [bench {} --header $header --dir [file join $work garbled] --netlist $garbled --vdd33 3.3] 0]
} -result {1 1 2}

test bias-10 {a missing netlist, header or supply fails the command} -body {
    set results {}
    lappend results [lindex [bench {} --header $header --dir [file join $work none] --netlist [file join $work none.spice] --vdd33 3.3] 0]
    lappend results [lindex [bench {} --header [file join $work none.spice] --dir [file join $work none] --netlist $schematic --vdd33 3.3] 0]
    lappend results [lindex [bench {} --header $header --dir [file join $work none] --netlist $schematic] 0]
    lappend results [lindex [bench {} --header $header --dir [file join $work none] --netlist $schematic --vdd33 3.3v] 0]
} -result {2 2 2 2}

test bias-11 {a netlist without the cell fails} -body {
    set other [write_case other.spice ".subckt isr_other a b\nR1 a b 1k\n.ends\n"]
    lindex [bench {} --header $header --dir [file join $work other] --netlist $other --vdd33 3.3] 0
} -result 2

# SOLVERS
test bias-solvers {the reference's schematic on KLU and on the default solver: every printed figure within 0.1%} -body {
    solvers::both [file join $root benches bias.tcl] bias [list --header $header --dir [file join $work solvers] \
        --netlist $schematic --vdd33 3.3]
} -result {0 0 6 {}}

cleanupTests
