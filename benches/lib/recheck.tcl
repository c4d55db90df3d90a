namespace eval recheck {
    # the project's root, against which a configuration names its files,
    # and the configuration whose rows the benches read
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable config [file join $root signoff isr.toml]
    # a case within this share of a bound runs again
    variable near 0.05
    # largest share by which the two solvers' figures may differ
    variable tolerance 1e-3
}

# LIMITS
# The binding rows of a signoff configuration and the files it includes:
# figure -> {{row min max} ...}, min or max empty where the row has none.
# Only the keys of a [[spec]] row that the check needs are read, but every
# line of every file must be readable TOML of the forms the project uses.
proc recheck::limits {path} {
    variable root
    set rows [dict create]
    foreach row [spec_rows $path $root {}] {
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} continue
        foreach key {name figure} {
            if {![dict exists $row $key]} {error "recheck: a \[\[spec\]\] row in $path has no $key"}
        }
        set bounds {}
        foreach key {min max} {
            if {[dict exists $row $key]} {
                set value [dict get $row $key]
                if {![string is double -strict $value]} {
                    error "recheck: row [text [dict get $row name]] has $key = $value, not a number"
                }
                lappend bounds [expr {double($value)}]
            } else {
                lappend bounds ""
            }
        }
        if {$bounds eq {{} {}}} {error "recheck: row [text [dict get $row name]] has no bound"}
        dict lappend rows [text [dict get $row figure]] [concat [list [text [dict get $row name]]] $bounds]
    }
    return $rows
}

# Each [[spec]] table of a file and of the files it includes, as a dict of
# its plain values.
proc recheck::spec_rows {path root seen} {
    set path [file normalize $path]
    if {$path in $seen} {error "recheck: $path includes itself"}
    if {[catch {open $path} channel]} {error "recheck: cannot read $path"}
    set text [read $channel]
    close $channel

    set rows {}
    set table ""
    set row {}
    set pending ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$pending ne ""} {
            set line "$pending $line"
            set pending ""
        }
        set bare [string trim [strip_comment $line]]
        if {$bare eq ""} continue
        if {[regexp {^\[\[([A-Za-z_.]+)\]\]$} $bare -> name] || [regexp {^\[([A-Za-z_.]+)\]$} $bare -> name]} {
            if {$table eq "spec"} {lappend rows $row}
            set table $name
            set row {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $bare -> key value]} {
            error "recheck: $path:$number: unreadable line '$line'"
        }
        if {![balanced $value]} {
            set pending $line
            continue
        }
        set value [scalar $value $path $number]
        if {$table eq "" && $key eq "include"} {
            lappend rows {*}[spec_rows [file join $root [text $value]] $root [concat $seen [list $path]]]
        } elseif {$table eq "spec"} {
            dict set row $key $value
        }
    }
    if {$pending ne ""} {error "recheck: $path: a value is not closed by the end of the file"}
    if {$table eq "spec"} {lappend rows $row}
    return $rows
}

# A line less its comment; a # inside a string stays.
proc recheck::strip_comment {line} {
    set quoted 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set character [string index $line $i]
        if {$character eq "\""} {set quoted [expr {!$quoted}]}
        if {$character eq "#" && !$quoted} {return [string range $line 0 $i-1]}
    }
    return $line
}

proc recheck::balanced {value} {
    set depth 0
    set quoted 0
    foreach character [split $value ""] {
        if {$character eq "\""} {set quoted [expr {!$quoted}]}
        if {$quoted} continue
        if {$character in {[ \{}} {incr depth}
        if {$character in {] \}}} {incr depth -1}
    }
    expr {$depth == 0 && !$quoted}
}

# A string, boolean, array or inline table as written, or a number without
# its underscores; anything else fails.
proc recheck::scalar {value path number} {
    if {[regexp {^"[^"]*"$} $value] || $value in {true false} || [regexp {^[\[\{].*[\]\}]$} $value]} {
        return $value
    }
    set plain [string map {_ ""} $value]
    if {[string is double -strict $plain]} {return $plain}
    error "recheck: $path:$number: unreadable value '$value'"
}

# A string's text; a value that is no string fails.
proc recheck::text {value} {
    if {![regexp {^"([^"]*)"$} $value -> text]} {error "recheck: $value is not a string"}
    return $text
}

# The rows of one bench: name -> {{row min max} ...} for figures BENCH.name,
# less the row that bounds this check's own figure.
proc recheck::bench_rows {limits bench} {
    set rows [dict create]
    dict for {figure bounds} $limits {
        set name [string range $figure [string length $bench.] end]
        if {[string match $bench.* $figure] && $name ne "recheck_apart_pct"} {
            dict set rows $name $bounds
        }
    }
    return $rows
}

# PICK
# figures: name -> {value V cases {...} each {case value ...}}, where cases
# are the runs that set the figure and each gives every run's own value in
# the figure's unit, where it has one. Returns the runs to do again: those
# that set a figure with a row, and those whose own value lies within 5% of
# one of its bounds.
# A figure that one run sets alone, "" where it has none.
proc recheck::one_run {value key} {
    if {$value eq ""} {return [dict create value "" cases {} each {}]}
    dict create value $value cases [list $key] each [list $key $value]
}

# The same for each figure of a bench's {value note} figures, case_of
# giving the run that sets a figure from its name.
proc recheck::one_run_each {figures case_of} {
    set found [dict create]
    dict for {name figure} $figures {
        dict set found $name [one_run [lindex $figure 0] [{*}$case_of $name]]
    }
    return $found
}

proc recheck::near {value bound} {
    variable near
    expr {$bound ne "" && abs($value - $bound) <= $near * abs($bound)}
}

proc recheck::pick {rows figures} {
    set picked {}
    dict for {name bounds} $rows {
        if {![dict exists $figures $name]} continue
        set facts [dict get $figures $name]
        if {[dict get $facts value] eq ""} continue
        lappend picked {*}[dict get $facts cases]
        foreach {case value} [dict get $facts each] {
            foreach bound $bounds {
                lassign $bound row min max
                if {[near $value $min] || [near $value $max]} {lappend picked $case}
            }
        }
    }
    return [lsort -unique $picked]
}

# JUDGE
# Share by which two figures differ, against the larger.
proc recheck::apart {first second} {
    set larger [expr {max(abs($first), abs($second))}]
    if {$larger == 0} {return 0.0}
    expr {abs($first - $second) / $larger}
}

# Prints both figures of every row, and both values of every other run done
# again. Returns {failures largest}: the count of figures more than 0.1%
# apart and of reruns that did not finish, and the largest share apart, or
# "" where a rerun or a figure is missing.
proc recheck::judge {out rows before after picked reruns} {
    variable tolerance
    set failures 0
    set largest 0.0
    foreach key $picked {
        lassign [dict get $reruns $key] verdict rung values
        if {$verdict ne "ok"} {
            puts $out "recheck $key: did not finish on the default solver, [join $values {; }]"
            incr failures
            set largest ""
        }
    }
    foreach name [lsort [dict keys $rows]] {
        if {![dict exists $before $name]} {
            puts $out "recheck $name: not measured in this run"
            continue
        }
        set first [dict get $before $name value]
        if {$first eq ""} continue
        set second [expr {[dict exists $after $name] ? [dict get $after $name value] : ""}]
        if {$second eq ""} {
            puts $out "recheck $name: [format %.6g $first] as run, no figure with the default solver"
            incr failures
            set largest ""
            continue
        }
        set pairs [list $name $first $second]
        set each [dict get $after $name each]
        foreach {key value} [dict get $before $name each] {
            if {$key ni $picked || $key in [dict get $before $name cases] || ![dict exists $each $key]} continue
            lappend pairs "$name in $key" $value [dict get $each $key]
        }
        foreach {label value other} $pairs {
            set share [apart $value $other]
            if {$share > $tolerance} {incr failures}
            if {$largest ne ""} {set largest [expr {max($largest, $share)}]}
            set verdict [expr {$share > $tolerance ? "over 0.1%" : "within 0.1%"}]
            if {$label eq $name} {
                puts $out [format "recheck %s: %.6g as run, %.6g with the default solver, %.4f%% apart, %s" \
                    $name $value $other [expr {$share * 100}] $verdict]
            } else {
                puts $out [format "recheck %s: %.6g and %.6g, %.4f%% apart, %s" \
                    $label $value $other [expr {$share * 100}] $verdict]
            }
        }
    }
    return [list $failures $largest]
}

# RUN
# Runs the picked cases again on the default solver and judges every row's
# figure both ways. cases and results are a ladder's; figures is a command
# that takes results and returns the figures as pick reads them. Prints
# recheck_apart_pct, the largest difference in percent, which a row of the
# bench bounds at 0.1, and returns the count of failures.
proc recheck::run {out rows cases results figures jobs {steps ""}} {
    set start [clock milliseconds]
    set before [{*}$figures $results]
    set picked [pick $rows $before]
    if {![llength $picked]} {
        puts $out "no figure recheck_apart_pct: no row of this bench has a figure to check"
        return 1
    }
    set reruns [pulse::rerun $cases $results $picked $jobs $steps]
    set merged $results
    set again {}
    set kept {}
    dict for {key result} $reruns {
        if {[lindex $result 0] eq "ok"} {dict set merged $key $result}
        if {[lindex $result 1] eq [lindex [dict get $results $key] 1]} {
            lappend kept $key
        } else {
            lappend again $key
        }
    }
    if {[llength $again]} {puts $out "recheck: run again on the default solver: [join $again {, }]"}
    if {[llength $kept]} {puts $out "recheck: finished on the default solver already: [join $kept {, }]"}
    lassign [judge $out $rows $before [{*}$figures $merged] $picked $reruns] failures largest
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {$largest eq ""} {
        puts $out "no figure recheck_apart_pct: a rerun or a figure is missing"
    } else {
        puts $out "recheck_apart_pct = [format %.6f [expr {$largest * 100}]]"
    }
    puts $out [expr {$failures ? "recheck: $failures failures, in $seconds s" : "recheck: every figure within 0.1%, in $seconds s"}]
    return $failures
}
