package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib pulse.tcl]
source [file join $root benches lib corners.tcl]
set work [file join $root build tests pulse]
file delete -force $work
file mkdir $work
set header [corners::header [file join $work header.spice] tt]

# Runs one deck down the whole ladder; body and lets as pulse::deck takes them.
proc ladder_case {key body saves lets {steps ""} {includes {}}} {
    set cases [dict create $key [list [file join $::work $key] \
        [list pulse::deck "* $key" [concat [list $::header] $includes] $body $saves $lets] [dict keys $lets]]]
    dict get [pulse::ladder $cases 2 $steps] $key
}

# PARSING
test pulse-1 {values are read by name} -body {
    pulse::parse "a = 1.5\nnoise\nb = -2e-3 \n" {a b}
} -result {a 1.5 b -0.002}

test pulse-2 {a garbled value fails} -body {
    pulse::parse "a = 1.5x\n" {a}
} -returnCodes error -result {pulse: not a number: '1.5x'}

test pulse-3 {a missing value fails} -body {
    pulse::parse "a = 1\n" {a b}
} -returnCodes error -result {pulse: no value for b}

test pulse-4 {a value printed twice fails} -body {
    pulse::parse "a = 1\na = 2\n" {a}
} -returnCodes error -result {pulse: a printed twice}

# OUTCOME
test pulse-5 {a run that reached its stop time is accepted} -body {
    lindex [pulse::outcome 0 "pulse_end = 6e-07\npulse_points = 12000\nx = 1\n" {x}] 0
} -result ok

test pulse-6 {a run that stopped just short of its stop time fails} -body {
    pulse::outcome 0 "pulse_end = 5.99999e-07\npulse_points = 12000\nx = 1\n" {x}
} -match glob -result {fail {the transient stopped at 5.99999e-*7 s}}

test pulse-7 {a time step collapse fails} -body {
    lindex [pulse::outcome 0 "doAnalyses: TRAN:  Timestep too small\npulse_end = 6e-07\npulse_points = 1\nx = 1\n" {x}] 0
} -result fail

test pulse-8 {a non-zero exit fails} -body {
    pulse::outcome 1 "pulse_end = 6e-07\npulse_points = 1\nx = 1\n" {x}
} -result {fail {ngspice exited with 1}}

# WORST
test pulse-9 {the larger value wins in either order} -body {
    set first [dict create a {ok gear {x 1.0 y 2.5}} b {ok trap {x 3.0 y 0.5}}]
    set second [dict create a {ok gear {x 3.0 y 0.5}} b {ok trap {x 1.0 y 2.5}}]
    list [pulse::worst $first {x y}] [pulse::worst $second {x y}]
} -result {{3.0 b trap x} {3.0 a gear x}}

test pulse-10 {a missed case is left out of the worst, and no finished case fails} -body {
    set results [dict create a {miss {} {gear: x}} b {ok gear {x 2.0}}]
    list [pulse::worst $results {x}] [catch {pulse::worst [dict create a {miss {} {}}] {x}} message] $message
} -result {{2.0 b gear x} 1 {pulse: no finished case}}

# NETWORKS
# Hand check of the network into a short: the series RLC current
# V / (L (a - b)) (exp(-b t) - exp(-a t)), with a and b the roots of
# s^2 - (R/L) s + 1/(LC). It peaks a little under V/R, and its rise is close
# to 2.2 L/R.
proc hand_short {volts cap res ind} {
    set half [expr {$res / (2.0 * $ind)}]
    set root [expr {sqrt($half * $half - 1.0 / ($ind * $cap))}]
    set a [expr {$half + $root}]
    set b [expr {$half - $root}]
    set current [list apply {{volts ind a b t} {
        expr {$volts / ($ind * ($a - $b)) * (exp(-$b * $t) - exp(-$a * $t))}
    }} $volts $ind $a $b]
    set peak_time [expr {log($a / $b) / ($a - $b)}]
    set peak [{*}$current $peak_time]
    set times {}
    foreach share {0.1 0.9} {
        set low 0.0
        set high $peak_time
        for {set i 0} {$i < 60} {incr i} {
            set middle [expr {($low + $high) / 2}]
            if {[{*}$current $middle] < $share * $peak} {set low $middle} else {set high $middle}
        }
        lappend times $low
    }
    return [list $peak [expr {[lindex $times 1] - [lindex $times 0]}]]
}

foreach {network volts cap res ind} {textbook 4000 150e-12 667 0.6e-6 fig21 4000 100e-12 1500 1.4e-6} {
    test pulse-short-$network "$network network into a short: peak and rise against the hand values" -body {
        set body "[pulse::source $network pos zap 0]\nVshort zap 0 0"
        set outcome [ladder_case short_$network $body {i(vshort)} {peak abs(i(vshort))}]
        set peak [dict get [lindex $outcome 2] peak]

        # rise time from a second run of the same deck, measured on its own peak
        set deck [pulse::deck "* rise" [list $header] $body {i(vshort)} {} gear]
        set deck [string map [list "quit\n" "meas tran t10 when i(vshort)=[expr {0.1 * $peak}] rise=1\nmeas tran t90 when i(vshort)=[expr {0.9 * $peak}] rise=1\nquit\n"] $deck]
        file mkdir [file join $work rise_$network]
        pulse::spiceinit [file join $work rise_$network]
        set path [file join $work rise_$network rise.cir]
        set channel [open $path w]
        puts $channel $deck
        close $channel
        lassign [dict get [pulse::run_all [list rise $path] 1] rise] status text
        set channel [open [file join $work rise_$network rise.log] w]
        puts $channel $text
        close $channel
        regexp -line {^t10\s*=\s*(\S+)} $text -> t10
        regexp -line {^t90\s*=\s*(\S+)} $text -> t90
        lassign [hand_short $volts $cap $res $ind] hand_peak hand_rise
        list [lindex $outcome 0] \
            [expr {abs($peak / $hand_peak - 1) < 0.02}] \
            [expr {abs(($t90 - $t10) / $hand_rise - 1) < 0.05}] \
            [expr {abs($hand_rise / (2.2 * $ind / $res) - 1) < 0.15}] \
            [expr {$hand_peak < double($volts) / $res && $hand_peak > 0.9 * $volts / $res}]
    } -result {ok 1 1 1 1}
}

# LADDER AND STEP BOUND
test pulse-11 {gear and trap agree within 0.1 V on a chain case both finish} -body {
    source [file join $root benches lib netlist.tcl]
    source [file join $root benches lib fixtures.tcl]
    source [file join $root benches chain.tcl]
    set cells [netlist::read [file join $root tests cases chain_cells.spice]]
    set body [chain::body $cells 10000 iovss pos textbook]
    set lets {gate_v abs(v(gate)) pad_v abs(v(pad))}
    set values {}
    foreach method {gear trap} {
        set pulse::ladder $method
        set outcome [ladder_case ladder_$method $body {v(gate) v(pad)} $lets "" \
            [list [file join $root tests cases chain_cells.spice]]]
        lappend values [lindex $outcome 1] [lindex $outcome 2]
    }
    set pulse::ladder {gear trap}
    lassign $values gear_method gear trap_method trap
    list $gear_method $trap_method \
        [expr {abs([dict get $gear gate_v] - [dict get $trap gate_v]) < 0.1}] \
        [expr {abs([dict get $gear pad_v] - [dict get $trap pad_v]) < 0.1}]
} -result {gear trap 1 1}

test pulse-12 {a stalling deck fails on every rung within the step count} -body {
    set body "Vfast fast 0 pulse(0 1 0 0.1e-12 0.1e-12 0.4e-12 1e-12)\nRfast fast 0 1e3"
    lassign [ladder_case stall $body {v(fast)} {fast abs(v(fast))}] verdict method reasons
    list $verdict [llength $reasons] [regexp {interrupted|stopped at} [lindex $reasons 0]]
} -result {miss 2 1}

test pulse-13 {a deck one point past the step count fails, one inside passes} -body {
    set body "Vslow slow 0 pwl(0 0 600e-9 1)\nRslow slow 0 1e3"
    set points [dict get [lindex [ladder_case count $body {v(slow)} {slow abs(v(slow))}] 2] pulse_points]
    set points [expr {int($points)}]
    list [lindex [ladder_case inside $body {v(slow)} {slow abs(v(slow))} $points] 0] \
        [lindex [ladder_case past $body {v(slow)} {slow abs(v(slow))} [expr {$points - 1}]] 0]
} -result {ok miss}

test pulse-14 {an unknown network or polarity fails} -body {
    list [catch {pulse::source nonesuch pos zap 0} one] $one [catch {pulse::source textbook up zap 0} two] $two
} -result {1 {pulse: unknown network 'nonesuch'} 1 {pulse: unknown polarity 'up'}}

cleanupTests
