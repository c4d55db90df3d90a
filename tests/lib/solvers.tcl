namespace eval solvers {
    variable rungs {klu {{gear-klu trap-klu} klu} sparse {{gear-sparse trap-sparse} sparse}}
}

# Runs a bench in a child tclsh on one solver alone, gear then trap, and
# without its worst-case check. Returns {failed figures output}, figures
# being the "name = value" lines it printed. setup is Tcl run after the
# bench is sourced, to narrow its cases.
proc solvers::run {solver script namespace arguments {setup ""}} {
    variable rungs
    lassign [dict get $rungs $solver] ladder static
    set lines [list "source [list $script]" \
        "set pulse::ladder [list $ladder]" "set pulse::static_ladder [list $static]" \
        "proc recheck::run args {return 0}" $setup \
        "if {\[catch {${namespace}::main [list $arguments]} code\]} {puts stderr \$code; exit 2}" \
        "exit \$code"]
    set failed [catch {exec tclsh << [join $lines \n] 2>@1} output]
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $failed $figures $output]
}

# Names whose values differ by more than 0.1% between the two runs, or that
# only one of them printed.
proc solvers::apart {first second} {
    set found {}
    foreach name [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        if {![dict exists $first $name] || ![dict exists $second $name]} {
            lappend found $name
            continue
        }
        set a [dict get $first $name]
        set b [dict get $second $name]
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            lappend found $name
            continue
        }
        set larger [expr {max(abs($a), abs($b))}]
        if {$larger > 0 && abs($a - $b) > 1e-3 * $larger} {lappend found $name}
    }
    return $found
}

# Both runs: {klu_exit sparse_exit figure_count names_apart}.
proc solvers::both {script namespace arguments {setup ""}} {
    lassign [run klu $script $namespace $arguments $setup] klu_failed klu
    lassign [run sparse $script $namespace $arguments $setup] sparse_failed sparse
    list $klu_failed $sparse_failed [dict size $klu] [apart $klu $sparse]
}
