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

# Crossing times are read between time points, so the rise tests take the
# print step as the largest step; the benches' 0.5 ns serves their peaks.
set bench_tmax $pulse::tmax
set pulse::tmax $pulse::tstep

foreach {network volts cap res ind} {textbook 4000 150e-12 667 0.6e-6 fig21 4000 100e-12 1500 1.4e-6} {
    test pulse-short-$network "$network network into a short: peak and rise against the hand values" -body {
        set body "[pulse::source $network pos zap 0]\nVshort zap 0 0"
        set outcome [ladder_case short_$network $body {i(vshort)} {peak abs(i(vshort))}]
        set peak [dict get [lindex $outcome 2] peak]

        # rise time from a second run of the same deck, measured on its own peak
        set deck [pulse::deck "* rise" [list $header] $body {i(vshort)} {} gear-klu]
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

# RISE TIME
# The rise is measured against V/R, the final value of the L/R step, because
# that is the value 2.2 L/R describes. Measured against the actual peak it
# comes out about 10% shorter (1.78 ns for the textbook network), since the
# capacitor discharges during the edge; that figure is printed only.
# L and R are the specification's, not read back from the source, so a source
# whose inductance changed fails.
set stated {textbook {res 667 ind 0.6e-6} fig21 {res 1500 ind 1.4e-6}}

proc rise_run {network {folder ""}} {
    set values [dict get $pulse::networks $network]
    set final [expr {[pulse::number [dict get $values volts]] / [pulse::number [dict get $values res]]}]
    set body "[pulse::source $network pos zap 0]\nVshort zap 0 0"
    set measures [join [list \
        "meas tran final_10 when i(vshort)=[expr {0.1 * $final}] rise=1" \
        "meas tran final_90 when i(vshort)=[expr {0.9 * $final}] rise=1" \
        "let peak = vecmax(i(vshort))" \
        "let peak_low = 0.1 * peak" \
        "let peak_high = 0.9 * peak" \
        "meas tran peak_10 when i(vshort)=peak_low rise=1" \
        "meas tran peak_90 when i(vshort)=peak_high rise=1" \
        "echo \"peak = \$&peak\""] \n]
    set deck [pulse::deck "* rise of $network" [list $::header] $body {i(vshort)} {} gear-klu]
    set deck [string map [list "quit\n" "$measures\nquit\n"] $deck]
    if {$folder eq ""} {set folder rise_$network}
    set folder [file join $::work $folder]
    file mkdir $folder
    pulse::spiceinit $folder
    set path [file join $folder rise.cir]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    lassign [dict get [pulse::run_all [list rise $path] 1] rise] status text
    set channel [open [file join $folder rise.log] w]
    puts -nonewline $channel $text
    close $channel
    return [list $status $text]
}

# {final rise_final peak rise_peak} from one run; a missing or garbled figure fails
proc rise_figures {status text} {
    lassign [pulse::outcome $status $text {final_10 final_90 peak_10 peak_90 peak}] verdict values
    if {$verdict ne "ok"} {error "rise: $values"}
    dict with values {}
    list final [expr {$final_90 - $final_10}] peak [expr {$peak_90 - $peak_10}]
}

proc rise_check {network rise} {
    if {![dict exists $::stated $network]} {error "rise: no stated L and R for network '$network'"}
    dict with ::stated $network {}
    set expected [expr {2.2 * $ind / $res}]
    if {abs($rise / $expected - 1) > 0.10} {
        error [format "rise: %s rises in %.3f ns, not within 10%% of 2.2 L/R = %.3f ns" \
            $network [expr {$rise * 1e9}] [expr {$expected * 1e9}]]
    }
    format %.3f [expr {$rise / $expected}]
}

foreach network [dict keys $pulse::networks] {
    test rise-$network "$network network into a short: 10 to 90% rise against V/R within 10% of 2.2 L/R" -body {
        set rise [rise_figures {*}[rise_run $network]]
        set ratio [rise_check $network [dict get $rise final]]
        puts [format "rise of %s: %.3f ns against V/R (%s of 2.2 L/R), %.3f ns against its peak" \
            $network [expr {[dict get $rise final] * 1e9}] $ratio [expr {[dict get $rise peak] * 1e9}]]
        expr {[dict get $rise peak] < [dict get $rise final]}
    } -result 1
}

test rise-limit {a rise just past 10% either side of 2.2 L/R fails, just inside passes} -body {
    set expected [expr {2.2 * 0.6e-6 / 667}]
    set verdicts {}
    foreach share {1.099 0.901 1.101 0.899} {
        lappend verdicts [catch {rise_check textbook [expr {$share * $expected}]}]
    }
    set verdicts
} -result {0 0 1 1}

test rise-doubled {the textbook network with its inductance doubled fails} -setup {
    set saved $pulse::networks
    dict set pulse::networks textbook ind 1.2e-6
} -body {
    rise_check textbook [dict get [rise_figures {*}[rise_run textbook rise_doubled]] final]
} -cleanup {
    set pulse::networks $saved
} -returnCodes error -match glob -result {rise: textbook rises in 4.* ns, not within 10% of 2.2 L/R = 1.979 ns}

test rise-garbled {a garbled inductance, a garbled or missing figure and an unstated network fail} -setup {
    set saved $pulse::networks
    dict set pulse::networks textbook ind 0.6uH
} -body {
    set end "pulse_end = 6e-07\npulse_points = 900\n"
    list [catch {pulse::source textbook pos zap 0} one] $one \
        [catch {rise_figures 0 "${end}final_10 = 9.4e-11\nfinal_90 = 2.1e-9s\npeak_10 = 9.1e-11\npeak_90 = 1.9e-9\npeak = 5.8\n"} two] $two \
        [catch {rise_figures 0 "${end}final_10 = 9.4e-11\npeak_10 = 9.1e-11\npeak_90 = 1.9e-9\npeak = 5.8\n"} three] $three \
        [catch {rise_check nonesuch 2e-9} four] $four
} -cleanup {
    set pulse::networks $saved
} -result {1 {pulse: not a number: '0.6uH'} 1 {rise: pulse: not a number: '2.1e-9s'} 1 {rise: pulse: no value for final_90} 1 {rise: no stated L and R for network 'nonesuch'}}

test rise-missing {a network with no inductance fails} -setup {
    set saved $pulse::networks
    dict unset pulse::networks fig21 ind
} -body {
    pulse::source fig21 pos zap 0
} -cleanup {
    set pulse::networks $saved
} -returnCodes error -result {pulse: network 'fig21' has no ind}

# LADDER AND STEP BOUND
set pulse::tmax $bench_tmax

test pulse-11 {gear and trap agree within 0.1 V on a chain case both finish} -body {
    source [file join $root benches lib netlist.tcl]
    source [file join $root benches lib fixtures.tcl]
    source [file join $root benches chain.tcl]
    set cells [netlist::read [file join $root tests cases chain_cells.spice]]
    set body [chain::body $cells 10000 iovss pos textbook]
    set lets {gate_v abs(v(gate)) pad_v abs(v(pad))}
    set values {}
    set saved $pulse::ladder
    foreach method {gear-klu trap-klu} {
        set pulse::ladder $method
        set outcome [ladder_case ladder_$method $body {v(gate) v(pad)} $lets "" \
            [list [file join $root tests cases chain_cells.spice]]]
        lappend values [lindex $outcome 1] [lindex $outcome 2]
    }
    set pulse::ladder $saved
    lassign $values gear_method gear trap_method trap
    list $gear_method $trap_method \
        [expr {abs([dict get $gear gate_v] - [dict get $trap gate_v]) < 0.1}] \
        [expr {abs([dict get $gear pad_v] - [dict get $trap pad_v]) < 0.1}]
} -result {gear-klu trap-klu 1 1}

test pulse-12 {a stalling deck fails on every rung within the step count} -body {
    set body "Vfast fast 0 pulse(0 1 0 0.1e-12 0.1e-12 0.4e-12 1e-12)\nRfast fast 0 1e3"
    lassign [ladder_case stall $body {v(fast)} {fast abs(v(fast))}] verdict method reasons
    list $verdict [llength $reasons] [regexp {interrupted|stopped at} [lindex $reasons 0]]
} -result {miss 4 1}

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

# SOLVERS
test pulse-15 {each rung names its method and solver; an unknown rung, method or solver fails} -body {
    set lines {}
    foreach rung {gear-klu trap-sparse klu sparse} {
        lappend lines [lrange [pulse::options $rung] end-0 end] [pulse::default_rung $rung]
    }
    foreach rung {gear klu-gear euler-klu gear-umfpack gear-klu-x} {
        lappend lines [catch {pulse::options $rung} message] $message
    }
    set lines
} -result {klu gear-sparse sparse trap-sparse klu sparse sparse sparse 1 {pulse: unknown solver 'gear'} 1 {pulse: unknown method 'klu'} 1 {pulse: unknown method 'euler'} 1 {pulse: unknown solver 'umfpack'} 1 {pulse: unknown rung 'gear-klu-x'}}

test pulse-16 {a run whose log names another solver, two solvers or none fails} -body {
    set klu "Using KLU as Direct Linear Solver\n"
    set sparse "Using SPARSE 1.3 as Direct Linear Solver\n"
    list [pulse::solver_fault gear-klu $klu$klu] [pulse::solver_fault sparse $sparse] \
        [pulse::solver_fault gear-klu $sparse] [pulse::solver_fault klu $klu$sparse] [pulse::solver_fault trap-sparse "x = 1\n"]
} -result {{} {} {asked for klu, ngspice said Using SPARSE} {asked for klu, ngspice said Using KLU, Using SPARSE} {ngspice named no linear solver}}

# A deck that prints its figure garbled on KLU: the ladder falls to the
# default solver on the same method.
test pulse-17 {a case that KLU fails runs on the default solver, and the reasons name each rung} -body {
    set fallback [dict create fallback [list [file join $work fallback] \
        {apply {{rung steps} {string map [list "quit\n" "echo \"x = [expr {[string match *klu $rung] ? {1.0q} : {1.0}}]\"\nquit\n"] \
            [pulse::deck "* fallback" [list $::header] "Vslow slow 0 pwl(0 0 600e-9 1)\nRslow slow 0 1e3" {v(slow)} {} $rung $steps]}}} x]]
    set result [dict get [pulse::ladder $fallback 1] fallback]
    lrange $result 0 1
} -result {ok gear-sparse}

test pulse-18 {a deck with no transient runs on the static ladder and is judged without an end time} -body {
    set static [dict create static [list [file join $work static] \
        {apply {{rung steps} {join [list "* static" "Vsource a 0 2" "Rload a 0 1k" [pulse::options $rung] \
            ".control" "op" "let x = v(a)" "echo \"x = \$&x\"" "quit" ".endc" ".end"] \n}}} x]]
    dict get [pulse::ladder $static 1 "" $pulse::static_ladder] static
} -result {ok klu {x 2.0}}

# OPERATING POINT
test pulse-op-1 {an operating point that ngspice found by stepping after a singular matrix is accepted, and said so} -body {
    set text "Warning: singular matrix:  check node x.n1\nWarning: True gmin stepping failed\nNote: Transient op finished successfully\nleak_ua = 21844\n"
    pulse::op_fault 0 $text
} -result {}

test pulse-op-2 {a singular matrix with no finished stepping fails} -body {
    set text "Warning: singular matrix:  check node x.n1\nWarning: True gmin stepping failed\nleak_ua = 21844\n"
    pulse::op_fault 0 $text
} -result {ngspice: Warning: singular matrix:  check node x.n1}

test pulse-op-3 {a finished stepping does not hide an error or a non-zero exit} -body {
    set text "Warning: singular matrix:  check node x.n1\nNote: Transient op finished successfully\nError: no such vector leak_ua\n"
    list [pulse::op_fault 0 $text] [pulse::op_fault 1 "Note: Transient op finished successfully\n"]
} -result {{ngspice: Error: no such vector leak_ua} {ngspice exited with 1}}

cleanupTests
