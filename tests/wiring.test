package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib wiring.tcl]
source [file join $root benches lib corners.tcl]
set work [file join $root build tests wiring]
file delete -force $work
file mkdir $work
set cases [file join $root tests cases]
set cold [corners::header [file join $work tt.spice] tt]
set hot [corners::header [file join $work ss.spice] ss]

proc case_file {name} {
    file join $::cases $name.spice
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# {facts text}
proc heated {name temperature} {
    set path [file join $::work $name.$temperature.spice]
    set facts [wiring::heat [case_file $name] $path $temperature]
    list $facts [read_file $path]
}

proc value_of {text name} {
    if {![regexp -line "^$name \\S+ \\S+ (\\S+)\$" $text -> value]} {error "no $name in the copy"}
    return $value
}

# body run with only the given signoff variables
proc outside_signoff {body {environment {}}} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    array set ::env $environment
    set code [catch {uplevel 1 $body} result]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    array set ::env $saved
    return -code $code $result
}

# The term bench as signoff runs it: {exit output}.
proc bench {environment args} {
    set code [catch {exec env {*}$environment tclsh [file join $::root benches term.tcl] {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list $code $output]
}

# HAND VALUES
# R(T) = R25 (1 + 3800e-6 (T - 25))
test wiring-1 {2.0 ohm of wire reads 2.76 ohm at 125 C, 2 ohm at 25 C and 1.506 ohm at -40 C} -body {
    set values {}
    foreach temperature {125 25 -40} {
        lassign [heated wiring_cells $temperature] facts text
        lappend values [value_of $text Rw0] [format %.4f [dict get $facts factor]]
    }
    set values
} -result {2.76 1.3800 2 1.0000 1.506 0.7530}

test wiring-2 {scale suffixes, exponents and a trailing ohm are read as SPICE reads them} -body {
    lassign [heated wiring_cells 125] facts text
    lmap name {Rw1 Rw2 Rw3 Rw4} {value_of $text $name}
} -result {2070 2760000 0.022074204 0.00552}

test wiring-3 {a value on a continuation line is joined and scaled, across a comment} -body {
    lassign [heated wiring_cells 125] facts text
    list [value_of $text Rw5] [regexp -line {^\+} $text] [dict get $facts count]
} -result {13.8 0 6}

test wiring-4 {device, capacitor, comment and control lines are copied as they are} -body {
    lassign [heated wiring_cells 125] facts text
    set kept {}
    foreach line [split [read_file [case_file wiring_cells]] \n] {
        if {[regexp {^[^R+]} $line] && [string first $line\n $text] < 0} {lappend kept $line}
    }
    set kept
} -result {}

test wiring-5 {a netlist with no R element gives a copy of itself and a count of 0} -body {
    lassign [heated wiring_none 125] facts text
    list [dict get $facts count] [expr {$text eq [read_file [case_file wiring_none]]}]
} -result {0 1}

# REFUSED VALUES
test wiring-6 {a brace expression fails, naming its line} -body {
    heated wiring_braced 125
} -returnCodes error -match glob -result {wiring: *wiring_braced.spice line 4: cannot scale 'Rw1 mid iovss {2 * rsh}'*}

test wiring-7 {1k5 fails where 1.5k passes} -body {
    list [catch {heated wiring_garbled 125} message] $message [wiring::ohms 1.5k]
} -match glob -result {1 {wiring: *wiring_garbled.spice line 3: cannot scale 'Rw0 vdd iovss 1k5'*} 1500.0}

test wiring-8 {a wire with no value fails} -body {
    heated wiring_no_value 125
} -returnCodes error -match glob -result {wiring: *wiring_no_value.spice line 3: cannot scale 'Rw0 vdd iovss'*}

test wiring-9 {a wire with its own temperature coefficient fails rather than being scaled twice} -body {
    heated wiring_tc 125
} -returnCodes error -match glob -result {wiring: *wiring_tc.spice line 3: cannot scale 'Rw0 vdd iovss 2.0 tc1=3.8e-3'*}

test wiring-10 {a missing netlist fails} -body {
    wiring::heat [file join $work none.spice] [file join $work none_copy.spice] 125
} -returnCodes error -match glob -result {wiring: cannot read */none.spice}

test wiring-11 {a copy onto its own netlist fails} -body {
    set path [file join $work self.spice]
    file copy -force [case_file wiring_cells] $path
    wiring::heat $path $path 125
} -returnCodes error -match glob -result {wiring: the copy would overwrite */self.spice}

# TEMPERATURE
test wiring-12 {a temperature that is not a number fails} -body {
    lmap temperature {hot 125C nan {} 0x7d} {catch {wiring::factor $temperature} message; set message}
} -result {{wiring: temperature 'hot' is not a number} {wiring: temperature '125C' is not a number} {wiring: temperature 'nan' is not a number} {wiring: temperature '' is not a number} {wiring: temperature '0x7d' is not a number}}

# The factor reaches 0 at 25 - 1 / 3800e-6 C, about -238.16 C.
test wiring-13 {-238.1 C still gives a factor above 0, and -238.2 C fails} -body {
    list [expr {[wiring::factor -238.1] > 0}] [catch {wiring::factor -238.2} message] $message
} -result {1 1 {wiring: at -238.2 C the linear coefficient gives a factor of -0.00016, not above 0}}

test wiring-14 {the header's .temp is read, from both corners' headers} -body {
    list [wiring::header_temperature $cold] [wiring::header_temperature $hot]
} -result {25.0 125.0}

test wiring-15 {a header with no .temp, two of them or a garbled one fails} -body {
    lmap name {header_no_temp header_two_temps header_garbled_temp} {
        catch {wiring::header_temperature [case_file $name]} message
        string map [list $cases CASES] $message
    }
} -result {{wiring: CASES/header_no_temp.spice has no .temp line} {wiring: CASES/header_two_temps.spice has 2 .temp lines} {wiring: .temp in CASES/header_garbled_temp.spice '125C' is not a number}}

test wiring-16 {outside signoff the header's .temp is taken, and a header without one fails} -body {
    outside_signoff {
        list [wiring::run_temperature $hot] [catch {wiring::run_temperature [case_file header_no_temp]} message] \
            [string map [list $cases CASES] $message]
    }
} -result {125.0 1 {wiring: CASES/header_no_temp.spice has no .temp line}}

test wiring-17 {under signoff SIGNOFF_TEMP is taken, and must agree with the header's .temp} -body {
    set taken [outside_signoff {wiring::run_temperature $hot} {SIGNOFF_TEMP 125}]
    set bare [outside_signoff {wiring::run_temperature [case_file header_no_temp]} {SIGNOFF_TEMP 125}]
    set messages [lmap environment {{SIGNOFF_TEMP 25} {SIGNOFF_TEMP hot}} {
        catch {outside_signoff {wiring::run_temperature $hot} $environment} message
        string map [list $hot HOT] $message
    }]
    list $taken $bare {*}$messages
} -result {125.0 125.0 {wiring: SIGNOFF_TEMP is 25 C but HOT sets .temp 125} {wiring: SIGNOFF_TEMP 'hot' is not a number}}

# REPORT LINE
test wiring-18 {the report line is one line with the count, the factor and the temperature, and no figure} -body {
    set line [wiring::describe {path p temperature 125.0 count 4934 factor 1.38}]
    list [string match "wiring: 4934 resistors scaled by 1.380 for 125 C with TopMetal2's 3800 ppm/K, *" $line] \
        [string first \n $line] [regexp {^\s*[A-Za-z_]\w*\s*=} $line] \
        [string match "wiring: 1 resistor scaled by 1.000 for 25 C *" [wiring::describe {path p temperature 25 count 1 factor 1.0}]]
} -result {1 -1 0 1}

# BENCH
# Stand-in legs of 40 and 60 ohm with the bench's 1 Mohm across the pads:
# 100 ohm x 1.38 = 138 ohm, 137.981 ohm with the 1 Mohm.
test wiring-19 {the term bench under signoff at 125 C reads its legs heated and prints the report line} -body {
    lassign [bench [list SIGNOFF_HEADER=$hot SIGNOFF_TEMP=125 SIGNOFF_DIR=[file join $work term] \
        SIGNOFF_NETLIST=[case_file term_unequal]]] code output
    list $code [regexp -inline -line {^rdiff_ohm = \S+$} $output] [regexp -all -line {^wiring: 2 resistors scaled by 1.380 for 125 C } $output] \
        [regexp -inline -line {^R1 .*$} [read_file [file join $work term wiring.spice]]]
} -result {0 {{rdiff_ohm = 137.981}} 1 {{R1 padp ct 55.2}}}

test wiring-20 {a bench with no temperature from signoff or the header fails} -body {
    bench {} --header [case_file header_no_temp] --dir [file join $work no_temp] --netlist [case_file term_unequal]
} -match glob -result {2 {wiring: */header_no_temp.spice has no .temp line}}

cleanupTests
