package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches chain.tcl]
source [file join $root benches tlp.tcl]
source [file join $root benches lib corners.tcl]
set work [file join $root build tests recheck]
file delete -force $work
file mkdir $work
set cases [file join $root tests cases]

proc limits_of {name} {
    recheck::limits [file join $::cases $name.toml]
}

# LIMITS
test recheck-1 {the project's rows are read with their bounds, stretch rows left out} -body {
    set limits [recheck::limits $recheck::config]
    list [dict get $limits chain.gate_peak_v] [dict get $limits term.rdiff_ohm] \
        [dict get $limits clamp.lv_leak_ua] [dict get $limits padcap.pad_cap_ff] \
        [dict keys [recheck::bench_rows $limits tlp]]
} -result {{{chain_gate_peak {} 5.3}} {{term_rdiff 85.0 115.0}} {{clamp_lv_leak {} 20.0} {clamp_lv_leak_hot {} 50.0}} {{pad_cap {} 500.0}} {hv_v_at_6a_v lv_v_at_6a_v}}

test recheck-2 {an included file, a split array, an inline table and comments are read} -body {
    set limits [limits_of recheck_config]
    list [dict get $limits bench.peak_v] [dict get $limits bench.window_ohm] [dict get $limits bench.own_v] \
        [dict keys [recheck::bench_rows $limits bench]]
} -result {{{peak {} 5.3}} {{window 85.0 115.0}} {{own_row 1000.0 {}}} {peak_v window_ohm own_v}}

test recheck-3 {a missing file, a garbled line or value, a text bound, no bound, no figure or an unclosed value fails} -body {
    set results {}
    foreach name {recheck_none recheck_garbled_line recheck_garbled_value recheck_text_bound
                  recheck_no_bound recheck_no_figure recheck_unclosed} {
        lappend results [catch {limits_of $name} message] [regsub -all {/\S+/} $message ""]
    }
    set results
} -result {1 {recheck: cannot read recheck_none.toml} 1 {recheck: recheck_garbled_line.toml:3: unreadable line 'figure "bench.peak_v"'} 1 {recheck: recheck_garbled_value.toml:5: unreadable value '5.3 V'} 1 {recheck: row broken has max = "5.3", not a number} 1 {recheck: row broken has no bound} 1 {recheck: a [[spec]] row in recheck_no_figure.toml has no figure} 1 {recheck: recheck_unclosed.toml: a value is not closed by the end of the file}}

# PICK
# Two chain cases with unequal peaks, in both orders: the worst one runs
# again, and so does a case near a bound that sets nothing.
proc chain_case {gate pad reverse} {
    list ok gear-klu [dict create ox_a $gate pad_abs $pad riso_abs 1.0 rev_0 $reverse]
}

test recheck-4 {the case that sets each worst is picked, with the worsts in either order} -body {
    set rows [recheck::bench_rows [recheck::limits $recheck::config] chain]
    set first [dict create a [chain_case 4.0 9.0 1e-6] b [chain_case 3.0 11.0 2e-6]]
    set second [dict create a [chain_case 3.0 11.0 2e-6] b [chain_case 4.0 9.0 1e-6]]
    set picks {}
    foreach name {gate_peak_v reverse_ma} {
        set row [dict create $name [dict get $rows $name]]
        foreach results [list $first $second] {
            lappend picks [recheck::pick $row [chain::figures ox_a rev_0 $results]]
        }
    }
    set picks
} -result {a b b a}

test recheck-5 {a case just inside 5% of a maximum runs again, one just outside does not} -body {
    set rows [recheck::bench_rows [recheck::limits $recheck::config] chain]
    set results [dict create a [chain_case 3.0 9.0 1e-6] b [chain_case 5.036 9.0 0.0] c [chain_case 5.034 9.0 0.0] \
        d [chain_case 1.0 9.0 0.951e-3] e [chain_case 1.0 9.0 0.949e-3]]
    recheck::pick $rows [chain::figures ox_a rev_0 $results]
} -result {b d}

test recheck-6 {a value just inside 5% of a minimum runs again, one just outside does not} -body {
    set rows {rdiff_ohm {{term_rdiff 85.0 115.0}}}
    set figures [dict create rdiff_ohm [dict create value 100.0 cases {} each {a 89.2 b 89.3 c 80.8 d 80.7 e 109.3 f 109.2}]]
    recheck::pick $rows $figures
} -result {a c e}

test recheck-7 {the tlp figure picks the two levels that bracket 6 A, in either order} -body {
    set point {apply {{current voltage} {list ok gear-klu [dict create tlp_i $current tlp_v $voltage]}}}
    set first [dict create hv_300v [{*}$point 5.9 4.3] hv_350v [{*}$point 6.8 4.5] hv_200v [{*}$point 3.9 3.8]]
    set second [dict create hv_300v [{*}$point 6.8 4.5] hv_350v [{*}$point 5.9 4.3] hv_200v [{*}$point 3.9 3.8]]
    set rows {hv_v_at_6a_v {{tlp_hv_6a {} 5.3}}}
    list [recheck::pick $rows [tlp::figures hv $first]] [recheck::pick $rows [tlp::figures hv $second]]
} -result {{hv_300v hv_350v} {hv_300v hv_350v}}

test recheck-8 {a figure that no run gave is not picked} -body {
    set rows {peak_v {{peak {} 5.3}}}
    recheck::pick $rows [dict create peak_v [dict create value "" cases {} each {}]]
} -result {}

# JUDGE
proc judged {first second} {
    set rows {peak_v {{peak {} 5.3}}}
    set before [dict create peak_v [dict create value $first cases a each [list a $first]]]
    set after [dict create peak_v [dict create value $second cases a each [list a $second]]]
    set channel [open [file join $::work judge.txt] w]
    lassign [recheck::judge $channel $rows $before $after a [dict create a {ok gear-sparse {}}]] failures largest
    close $channel
    list $failures [format %.5f $largest]
}

test recheck-9 {figures just past 0.1% apart fail in either order, just inside pass} -body {
    list [judged 1.0 1.0011] [judged 1.0011 1.0] [judged 1.0 1.0009] [judged 1.0009 1.0] [judged 0.0 0.0]
} -result {{1 0.00110} {1 0.00110} {0 0.00090} {0 0.00090} {0 0.00000}}

test recheck-13 {the largest share is taken over the figures and the other cases run again, in either order} -body {
    set rows {peak_v {{peak {} 5.3}}}
    set results {}
    foreach {one two} {1.0005 1.0002 1.0002 1.0005} {
        set before [dict create peak_v [dict create value 5.0 cases a each [list a 5.0 b 5.1 c 5.2]]]
        set after [dict create peak_v [dict create value 5.0 cases a each [list a 5.0 b [expr {5.1 * $one}] c [expr {5.2 * $two}]]]]
        set channel [open [file join $::work judge.txt] w]
        lappend results [format %.5f [lindex [recheck::judge $channel $rows $before $after {a b c} \
            [dict create a {ok gear-sparse {}} b {ok gear-sparse {}} c {ok gear-sparse {}}]] 1]]
        close $channel
    }
    set results
} -result {0.00050 0.00050}

# RUN
# Decks of one operating point: the KLU rung prints x = 1, and the default
# solver's rung prints what the case asks for.
proc small_deck {sparse_line rung steps} {
    set line [expr {[string match *sparse $rung] ? $sparse_line : "echo \"x = 1.0\""}]
    join [list "* recheck case" "Rload a 0 1k" "Vsource a 0 1" [pulse::options $rung] \
        ".control" "set num_threads=1" "op" $line "quit" ".endc" ".end"] \n
}

proc x_figures {results} {
    set each {}
    set best ""
    dict for {key result} $results {
        lassign $result verdict rung values
        if {$verdict ne "ok"} continue
        lappend each $key [dict get $values x]
        if {$best eq "" || [dict get $values x] > [lindex $best 0]} {set best [list [dict get $values x] $key]}
    }
    dict create x [dict create value [lindex $best 0] cases [lrange $best 1 1] each $each]
}

proc recheck_run {name sparse_line} {
    set cases [dict create $name [list [file join $::work $name] [list small_deck $sparse_line] x]]
    set results [pulse::ladder $cases 1 "" {klu}]
    set channel [open [file join $::work $name.txt] w]
    set failures [recheck::run $channel {x {{row {} 5.3}}} $cases $results x_figures 1]
    close $channel
    set channel [open [file join $::work $name.txt]]
    set text [read $channel]
    close $channel
    list $failures [regexp -inline -line {^.*recheck_apart_pct.*$} $text]
}

test recheck-10 {an equal rerun passes; a garbled, missing or far rerun figure fails} -body {
    list [recheck_run same {echo "x = 1.0"}] [recheck_run garbled {echo "x = 1.0q"}] \
        [recheck_run missing {echo "y = 1.0"}] [recheck_run far {echo "x = 1.0011"}] [recheck_run near {echo "x = 1.0009"}]
} -result {{0 {{recheck_apart_pct = 0.000000}}} {1 {{no figure recheck_apart_pct: a rerun or a figure is missing}}} {1 {{no figure recheck_apart_pct: a rerun or a figure is missing}}} {1 {{recheck_apart_pct = 0.109879}}} {0 {{recheck_apart_pct = 0.089919}}}}

test recheck-11 {a case that finished on the default solver is judged without running again} -body {
    set kept [dict create kept [list [file join $work kept] {error "no deck should be written"} x]]
    set results [dict create kept {ok gear-sparse {x 2.0}}]
    pulse::rerun $kept $results kept 1
} -result {kept {ok gear-sparse {x 2.0}}}

test recheck-12 {a case that did not finish cannot run again} -body {
    pulse::rerun {} [dict create lost {miss {} {{gear-klu: x}}}] lost 1
} -returnCodes error -result {pulse: lost did not finish, so it cannot run again}

cleanupTests
