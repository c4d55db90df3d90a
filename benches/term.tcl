set here [file dirname [file normalize [info script]]]
source [file join $here lib pulse.tcl]
source [file join $here lib netlist.tcl]
source [file join $here lib options.tcl]
source [file join $here lib wiring.tcl]
source [file join $here lib recheck.tcl]

namespace eval term {
    variable frequency 1e9
    variable cap_frequency 1e6
    variable dc_volts 0.1
    # A leg that opens must still give a figure, so the differential decks
    # hold this resistor across the pads; it lowers 100 ohm by 0.01%.
    variable parallel 1e6
    variable names {rdiff_ohm rdiff_1ghz_ohm ct_cap_pf cm_impedance_1ghz_ohm}
    variable decks {dc rdiff_ohm diff rdiff_1ghz_ohm cap ct_cap_pf common cm_impedance_1ghz_ohm}
}

# OPTIONS
proc term::options {argv} {
    set options [options::parse term $argv [dict create config $recheck::config] {} config]
    dict set options wiring [wiring::prepare $options]
    return $options
}

# DECKS
# dc: padp against padn at 0.1 V, padn and iovss at 0 V.
# diff: padp and padn driven in antiphase at 1 GHz. The figure is the
# differential voltage over the differential current, half the difference
# of the two pad currents, so that unequal legs read the same either way.
# common: padp and padn driven together against iovss at 1 GHz.
# cap: ct driven at 1 MHz with both pads left on 1 Gohm to ground.
proc term::deck {options cells kind rung steps} {
    variable frequency
    variable cap_frequency
    variable dc_volts
    variable parallel
    set lines [list "* term $kind" ".include [dict get $options header]" ".include [dict get $options wiring path]" \
        [netlist::instance $cells isr_term100 xdut {padp padp padn padn ct ct iovss iovss}] "Viovss iovss 0 0" \
        [pulse::options $rung]]
    switch -- $kind {
        dc {
            lappend lines "Vdiff padp padn $dc_volts" "Rparallel padp padn $parallel" "Vpadn padn 0 0" \
                ".control" "set num_threads=1" "op" \
                "let rdiff_ohm = $dc_volts / -i(vdiff)" "echo \"rdiff_ohm = \$&rdiff_ohm\""
        }
        diff {
            lappend lines "Vpadp padp 0 dc 0 ac 0.5 0" "Vpadn padn 0 dc 0 ac 0.5 180" \
                "Rparallel padp padn $parallel" "Rct ct 0 1e9" \
                ".control" "set num_threads=1" "ac lin 1 $frequency $frequency" \
                "let rdiff_1ghz_ohm = mag(2 / (i(vpadn) - i(vpadp)))" "echo \"rdiff_1ghz_ohm = \$&rdiff_1ghz_ohm\""
        }
        common {
            lappend lines "Vcommon padp 0 dc 0 ac 1" "Vtie padp padn 0" "Rct ct 0 1e9" \
                ".control" "set num_threads=1" "ac lin 1 $frequency $frequency" \
                "let cm_impedance_1ghz_ohm = mag(1 / -i(vcommon))" \
                "echo \"cm_impedance_1ghz_ohm = \$&cm_impedance_1ghz_ohm\""
        }
        cap {
            lappend lines "Vct ct 0 dc 0 ac 1" "Rpadp padp 0 1e9" "Rpadn padn 0 1e9" \
                ".control" "set num_threads=1" "ac lin 1 $cap_frequency $cap_frequency" \
                "let ct_cap_pf = -imag(i(vct)) / (2 * pi * $cap_frequency) * 1e12" \
                "echo \"ct_cap_pf = \$&ct_cap_pf\""
        }
        default {error "term: unknown deck '$kind'"}
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# MEASURE
# Each deck on the static ladder: {cases results}.
proc term::run {options} {
    variable decks
    set cells [netlist::read [dict get $options netlist]]
    set cases [dict create]
    foreach {kind name} $decks {
        dict set cases $kind [list [dict get $options dir] [list term::deck $options $cells $kind] $name]
    }
    list $cases [pulse::ladder $cases [pulse::cores] "" $pulse::static_ladder]
}

# Each figure as {value rung}, or {"" reason} where its run failed.
proc term::figures_of {results} {
    variable decks
    set figures [dict create]
    foreach {kind name} $decks {
        lassign [dict get $results $kind] verdict rung values
        if {$verdict ne "ok"} {
            dict set figures $name [list "" [join $values "; "]]
            continue
        }
        set value [dict get $values $name]
        if {$value <= 0} {
            dict set figures $name [list "" "not a positive figure: $value"]
        } else {
            dict set figures $name [list $value $rung]
        }
    }
    return $figures
}

proc term::measure {options} {
    figures_of [lindex [run $options] 1]
}

# The figures for the worst-case check: name -> {value cases each}.
proc term::figures {results} {
    variable decks
    set kinds [dict create]
    foreach {kind name} $decks {dict set kinds $name $kind}
    recheck::one_run_each [figures_of $results] [list dict get $kinds]
}

# REPORT
proc term::report {out figures} {
    variable names
    variable parallel
    set misses {}
    foreach name $names {
        lassign [dict get $figures $name] value note
        if {$value eq ""} {
            puts $out "$name: no figure, $note"
            lappend misses $name
        } else {
            puts $out "$name = [format %.6g $value]"
            puts $out "$name: $note"
        }
    }
    puts $out "rdiff_ohm at DC and rdiff_1ghz_ohm with [format %g $parallel] ohm across the pads; the 1 GHz figures are magnitudes"
    if {[llength $misses]} {
        puts $out "listed misses: [join $misses {, }]"
        return 1
    }
    return 0
}

# RUN
proc term::main {argv} {
    set options [options $argv]
    set rows [recheck::bench_rows [recheck::limits [dict get $options config]] term]
    lassign [run $options] cases results
    puts stdout [wiring::describe [dict get $options wiring]]
    set code [report stdout [figures_of $results]]
    recheck::run stdout $rows $cases $results term::figures [pulse::cores]
    return $code
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {term::main $argv} code]} {
        puts stderr $code
        exit 2
    }
    exit $code
}
