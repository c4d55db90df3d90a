package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches clamp.tcl]
source [file join $root benches lib corners.tcl]
source [file join $root tests lib solvers.tcl]
set work [file join $root build tests clamp]
file delete -force $work
file mkdir $work
set header [corners::header [file join $work header.spice] tt]
set cases [file join $root tests cases]

proc measure_of {name netlist args} {
    clamp::measure [clamp::options [concat [list --header $::header --dir [file join $::work $name] \
        --netlist [file join $::cases $netlist.spice]] $args]]
}

proc value_of {figures name} {
    lassign [dict get $figures $name] value how
    if {$value eq ""} {error "no $name: $how"}
    return $value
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
    set code [catch {exec env {*}$environment tclsh [file join $::root benches clamp.tcl] {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list $code $output]
}

proc within {value reference share} {
    set ratio [expr {$value / $reference}]
    expr {abs($ratio - 1) < $share ? 1 : "ratio [format %.3f $ratio]"}
}

# HAND CHECKS
# Powered, the trigger's NMOS is on and holds the clamp gate at iovss, so the
# supply leaks through the clamp FET's fingers off (Vgs 0, Vds at the supply)
# and through the trigger's PMOS off (its gate on the charged trigger node).
proc off_current {name nmos nmos_width pmos pmos_width length volts} {
    set deck [join [list "* off fingers of $nmos and $pmos" ".include $::header" \
        "Vnmos nmos_drain 0 $volts" "Xnmos nmos_drain 0 0 0 $nmos w=${nmos_width}e-6 l=${length}e-6 ng=1" \
        "Vpmos pmos_source 0 $volts" "Xpmos 0 pmos_source pmos_source pmos_source $pmos w=${pmos_width}e-6 l=${length}e-6 ng=1" \
        ".control" "set num_threads=1" "op" \
        "let nmos_ua = -i(vnmos) * 1e6" "let pmos_ua = -i(vpmos) * 1e6" \
        "echo \"nmos_ua = \$&nmos_ua\"" "echo \"pmos_ua = \$&pmos_ua\"" \
        "quit" ".endc" ".end"] \n]
    pulse::parse [spice off_$name $deck] {nmos_ua pmos_ua}
}

set provisional [measure_of provisional clamp_cells]

test clamp-1 {hv leakage against 200 clamp fingers of 50 um and 56 trigger PMOS fingers of 36 um, off} -body {
    set off [off_current hv sg13_hv_nmos 50 sg13_hv_pmos 36 0.45 3.6]
    within [value_of $provisional hv_leak_ua] \
        [expr {200 * [dict get $off nmos_ua] + 56 * [dict get $off pmos_ua]}] 0.2
} -result 1

test clamp-2 {lv leakage against twice 180 clamp fingers and 36 trigger PMOS fingers, of 25 um each, off} -body {
    set off [off_current lv sg13_lv_nmos 25 sg13_lv_pmos 25 0.13 1.32]
    within [value_of $provisional lv_leak_ua] \
        [expr {2 * (180 * [dict get $off nmos_ua] + 36 * [dict get $off pmos_ua])}] 0.2
} -result 1

# The drawn cells' schematics, as xschem writes them. The hv gate pull-down
# carries nothing with the gate at iovss.
set drawn_netlist [file join $work drawn.spice]
exec cat [file join $root build xschem isr_clamp_rc_hv.spice] [file join $root build xschem isr_clamp_rc_lv.spice] > $drawn_netlist
set drawn [clamp::measure [clamp::options [list --header $header --dir [file join $work drawn] --netlist $drawn_netlist]]]

test clamp-1d {the drawn hv clamp's leakage against 240 clamp fingers of 50 um and 28 trigger PMOS fingers of 36 um, off} -body {
    set off [off_current hv sg13_hv_nmos 50 sg13_hv_pmos 36 0.45 3.6]
    within [value_of $drawn hv_leak_ua] \
        [expr {240 * [dict get $off nmos_ua] + 28 * [dict get $off pmos_ua]}] 0.2
} -result 1

test clamp-2d {the drawn lv pair's leakage against twice 180 clamp fingers and 36 trigger PMOS fingers, of 25 um each, off} -body {
    set off [off_current lv sg13_lv_nmos 25 sg13_lv_pmos 25 0.13 1.32]
    within [value_of $drawn lv_leak_ua] \
        [expr {2 * (180 * [dict get $off nmos_ua] + 36 * [dict get $off pmos_ua])}] 0.2
} -result 1

test clamp-3 {every figure of the provisional cells is there and positive} -body {
    set signs {}
    dict for {name figure} $provisional {
        lappend signs $name [expr {[value_of $provisional $name] > 0}]
    }
    set signs
} -result {hv_leak_ua 1 lv_leak_ua 1 hv_ramp_ma 1 hv_ramp_1us_ma 1 lv_ramp_ma 1 lv_ramp_1us_ma 1}

test clamp-4 {the 1 us ramp fires the trigger harder than the 10 us ramp} -body {
    list [expr {[value_of $provisional hv_ramp_1us_ma] > [value_of $provisional hv_ramp_ma]}] \
        [expr {[value_of $provisional lv_ramp_1us_ma] > [value_of $provisional lv_ramp_ma]}]
} -result {1 1}

# Stand-ins: 1 kohm and 1 nF for hv, whose current is largest at the end of
# the ramp (3.6 mA + 1 nF x 0.36 V/us); for lv a current of (1.32 V - V) /
# 1 kohm in each cell, largest at the start (2 x 1.32 mA) and 0 at 1.32 V.
set stand_in_hand {hv_leak_ua 3600 lv_leak_ua 0 hv_ramp_ma 3.96 hv_ramp_1us_ma 7.2 lv_ramp_ma 2.64 lv_ramp_1us_ma 2.64}

test clamp-5 {figures of stand-ins known by hand, the peak late on one side and early on the other} -body {
    set figures [measure_of stand_in clamp_stand_in]
    set checked {}
    dict for {name hand} $stand_in_hand {
        set value [value_of $figures $name]
        lappend checked $name [expr {$hand == 0 ? abs($value) < 1e-6 : [within $value $hand 1e-4]}]
    }
    list [dict keys $figures] $checked
} -result {{hv_leak_ua lv_leak_ua hv_ramp_ma hv_ramp_1us_ma lv_ramp_ma lv_ramp_1us_ma} {hv_leak_ua 1 lv_leak_ua 1 hv_ramp_ma 1 hv_ramp_1us_ma 1 lv_ramp_ma 1 lv_ramp_1us_ma 1}}

# TEMPERATURE
test clamp-6 {the header's temperature reaches the leakage, and no deck sets its own} -body {
    set channel [open $header]
    set text [read $channel]
    close $channel
    set hot [file join $work hot.spice]
    set channel [open $hot w]
    puts -nonewline $channel [string map {".temp 25" ".temp 125"} $text]
    close $channel
    set cold [value_of [measure_of cold clamp_cells --only lv] lv_leak_ua]
    set warm [value_of [clamp::measure [clamp::options [list --header $hot --dir [file join $work warm] \
        --netlist [file join $cases clamp_cells.spice] --only lv]]] lv_leak_ua]
    set decks {}
    foreach path [glob [file join $work warm * *.cir]] {
        set channel [open $path]
        if {[regexp -nocase {\.temp|temp\s*=} [read $channel]]} {lappend decks [file tail $path]}
        close $channel
    }
    list [expr {$warm > 10 * $cold}] $decks
} -result {1 {}}

# STEP COUNT
test clamp-7 {a ramp one step past the step count fails, one inside passes} -body {
    set options [clamp::options [list --header $header --dir [file join $work count] \
        --netlist [file join $cases clamp_stand_in.spice] --only hv]]
    set cells [netlist::read [dict get $options netlist]]
    set text [spice count [clamp::ramp_deck $options $cells hv 10e-6 gear-klu ""]]
    set points [expr {int([dict get [pulse::parse $text pulse_points] pulse_points])}]
    set verdicts {}
    foreach {name steps} [list inside $points past [expr {$points - 1}]] {
        set figures [measure_of $name clamp_stand_in --only hv --steps $steps]
        lappend verdicts [expr {[lindex [dict get $figures hv_ramp_ma] 0] ne ""}]
    }
    set verdicts
} -result {1 0}

test clamp-17 {ramps at four times the points hold every peak within 1%} -body {
    set saved $clamp::ramp_points
    set clamp::ramp_points [expr {4 * $saved}]
    try {
        set finer [measure_of finer clamp_cells]
    } finally {
        set clamp::ramp_points $saved
    }
    set ratios {}
    foreach name {hv_ramp_ma hv_ramp_1us_ma lv_ramp_ma lv_ramp_1us_ma} {
        lappend ratios $name [within [value_of $finer $name] [value_of $provisional $name] 0.01]
    }
    set ratios
} -result {hv_ramp_ma 1 hv_ramp_1us_ma 1 lv_ramp_ma 1 lv_ramp_1us_ma 1}

test clamp-8 {a run that stopped just short of its ramp fails} -body {
    list [lindex [pulse::outcome 0 "pulse_end = 9.999e-06\npulse_points = 2000\npeak_ma = 1\n" peak_ma 10e-6] 0] \
        [lindex [pulse::outcome 0 "pulse_end = 1e-05\npulse_points = 2000\npeak_ma = 1\n" peak_ma 10e-6] 0]
} -result {fail ok}

# COMMAND
test clamp-9 {run as signoff runs it, from its variables} -body {
    lassign [bench [list SIGNOFF_HEADER=$header SIGNOFF_DIR=[file join $work signoff] \
        SIGNOFF_NETLIST=[file join $cases clamp_stand_in.spice]]] code output
    set checked {}
    foreach {line name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        if {$name eq "recheck_apart_pct"} {
            lappend checked $name [expr {$value <= 0.1}]
            continue
        }
        set hand [dict get $stand_in_hand $name]
        lappend checked $name [expr {$hand == 0 ? abs($value) < 1e-6 : [within $value $hand 1e-4]}]
    }
    list $code $checked
} -result {0 {hv_leak_ua 1 lv_leak_ua 1 hv_ramp_ma 1 hv_ramp_1us_ma 1 lv_ramp_ma 1 lv_ramp_1us_ma 1 recheck_apart_pct 1}}

test clamp-10 {a netlist ngspice cannot read fails the command, each figure listed} -body {
    lassign [bench {} --header $header --dir [file join $work garbled] \
        --netlist [file join $cases clamp_garbled.spice]] code output
    list $code [regexp -inline -line {^listed misses.*$} $output] [regexp -all -line {^\S+ = } $output]
} -result {1 {{listed misses: hv_leak_ua, lv_leak_ua, hv_ramp_ma, hv_ramp_1us_ma, lv_ramp_ma, lv_ramp_1us_ma}} 0}

test clamp-11 {a missing netlist fails} -body {
    bench {} --header $header --dir $work --netlist [file join $work none.spice]
} -match glob -result {2 {clamp: cannot read */none.spice}}

test clamp-12 {a netlist without the lv cell fails} -body {
    bench {} --header $header --dir $work --netlist [file join $cases clamp_hv_only.spice]
} -result {2 {netlist: no subcircuit isr_clamp_rc_lv}}

test clamp-13 {a cell whose ports differ from the bench's nets fails} -body {
    bench {} --header $header --dir $work --netlist [file join $cases clamp_swapped_ports.spice]
} -result {2 {netlist: no net for port vss of isr_clamp_rc_lv}}

test clamp-14 {no run folder or an unknown side fails} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {unset env($name)}
    set netlist [file join $cases clamp_cells.spice]
    set messages {}
    foreach arguments [list [list --header $header --netlist $netlist] \
            [list --header $header --netlist $netlist --dir $work --only mv]] {
        catch {clamp::options $arguments} message
        lappend messages $message
    }
    array set env $saved
    set messages
} -result {{clamp: no dir given} {clamp: unknown side 'mv'}}

test clamp-15 {a netlist value that ngspice would read only in part fails} -body {
    bench {} --header $header --dir $work --netlist [file join $cases clamp_garbled_width.spice]
} -result {2 {netlist: unreadable value w=45#0e-6 in isr_clamp_rc_lv}}

test clamp-16 {numbers with unit letters, parameter names and expressions are read} -body {
    list [netlist::check_values [netlist::read [file join $cases clamp_values.spice]]] \
        [catch {netlist::check_values [dict create cell [dict create ports {} lines {{r1 a b r=1.2.3}}]]} message] $message
} -result {{} 1 {netlist: unreadable value r=1.2.3 in cell}}

test clamp-18 {the leakage alone, the clamps' logic stand-in, prints the two leakages and no ramp} -body {
    lassign [bench [list SIGNOFF_HEADER=$header SIGNOFF_DIR=[file join $work leak] \
        SIGNOFF_NETLIST=[file join $cases clamp_stand_in.spice]] --measure leak] code output
    list $code [lmap {line name} [regexp -all -inline -line {^(\S+) = \S+$} $output] {set name}] \
        [regexp -all -line {^recheck: .*row clamp_recheck\)$} $output]
} -result {0 {hv_leak_ua lv_leak_ua} 1}

test clamp-19 {an unknown measure fails} -body {
    clamp::options [list --header $header --dir $work --netlist [file join $cases clamp_stand_in.spice] --measure ramps]
} -returnCodes error -result {clamp: unknown measure 'ramps', not all or leak}

# The extracted hv clamp's leakage at tt, read where it returns on iovss, on
# each solver alone; a second figure from the same runs is the supply's own
# branch current, which must agree with it by Kirchhoff within 2%.
test clamp-20 {the extracted hv clamp's leakage reads the same on both solvers, and matches the supply's current} -body {
    set netlist [file join $root build extracted isr_clamp_rc_hv.spice]
    set options [clamp::options [list --header $header --dir [file join $work extracted] --netlist $netlist --only hv]]
    set cells [netlist::read $netlist]
    set deck {apply {{options cells rung steps} {
        string map [list "quit\n" "let supply_ua = -i(vsupply) * 1e6\necho \"supply_ua = \$&supply_ua\"\nquit\n"] \
            [clamp::leak_deck $options $cells hv $rung $steps]}}}
    set leak [dict create hv_leak [list [file join $work extracted] [list {*}$deck $options $cells] {leak_ua supply_ua}]]
    set values {}
    foreach rung {klu sparse} {
        lappend values [lindex [dict get [pulse::ladder $leak 1 "" [list $rung]] hv_leak] 2]
    }
    lassign $values klu sparse
    list [expr {[dict get $klu leak_ua] == [dict get $sparse leak_ua]}] \
        [within [dict get $klu supply_ua] [dict get $klu leak_ua] 0.02] \
        [within [dict get $sparse supply_ua] [dict get $sparse leak_ua] 0.02] \
        [expr {[dict get $klu leak_ua] > 5e-4 && [dict get $klu leak_ua] < 2e-3}]
} -result {1 1 1 1}

# SOLVERS
test clamp-solvers {the hv clamp's leakage and ramps on KLU and on the default solver: every printed figure within 0.1%} -body {
    solvers::both [file join $root benches clamp.tcl] clamp [list --header $header --dir [file join $work solvers] \
        --netlist [file join $cases clamp_cells.spice] --only hv]
} -result {0 0 3 {}}

cleanupTests
