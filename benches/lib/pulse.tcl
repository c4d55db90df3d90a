namespace eval pulse {
    variable tstop 600e-9
    variable tstep 50e-12
    # Largest time step. With the rc-extracted clamp a 50 ps cap cost 292 s
    # per chain case against 31 s at 0.5 ns, for a gate peak 0.015 V higher.
    variable tmax 500e-12
    variable step_limit 200000
    # Solver ladders: method and linear solver of each rung, in order. KLU
    # comes first, and the kit's own notes warn that it does not serve every
    # simulation, so the default solver (sparse) takes what KLU fails.
    variable ladder {gear-klu trap-klu gear-sparse trap-sparse}
    variable static_ladder {klu sparse}

    # human-body networks: charge voltage, capacitor, series R and L
    variable networks {
        textbook {volts 4000 cap 150e-12 res 667 ind 0.6e-6}
        fig21    {volts 4000 cap 100e-12 res 1500 ind 1.4e-6}
    }
    variable stray_cap 1e-12
}

# NUMBERS
proc pulse::number {text} {
    if {![string is double -strict $text]} {
        error "pulse: not a number: '$text'"
    }
    return [expr {double($text)}]
}

# ZAP NETWORK
# The charged capacitor discharges through R and L into the zap node, with no
# switch: an ideal switch's edge peak follows the time step.
proc pulse::source {network polarity zap ref} {
    variable networks
    variable stray_cap
    if {![dict exists $networks $network]} {
        error "pulse: unknown network '$network'"
    }
    switch -- $polarity {
        pos {set sign 1}
        neg {set sign -1}
        default {error "pulse: unknown polarity '$polarity'"}
    }
    set values {}
    foreach key {volts cap res ind} {
        if {![dict exists $networks $network $key]} {
            error "pulse: network '$network' has no $key"
        }
        lappend values [number [dict get $networks $network $key]]
    }
    lassign $values volts cap res ind
    set volts [expr {$sign * $volts}]
    return [join [list \
        "* HUMAN-BODY NETWORK ($network, $polarity)" \
        "Chbm hbm_hv $ref $cap ic=$volts" \
        "Rhbm hbm_hv hbm_r $res" \
        "Lhbm hbm_r hbm_l $ind" \
        "Vhbm hbm_l $zap 0" \
        "Cstray $zap $ref $stray_cap"] \n]
}

# SOLVER LADDER
# A rung is a method and a solver (gear-klu) for a transient, or a solver
# alone (klu) for an operating point, AC or DC sweep.
proc pulse::rung {rung} {
    set parts [split $rung -]
    if {[llength $parts] == 1} {
        set method ""
        set solver $rung
    } elseif {[llength $parts] == 2} {
        lassign $parts method solver
        if {$method ni {gear trap}} {error "pulse: unknown method '$method'"}
    } else {
        error "pulse: unknown rung '$rung'"
    }
    if {$solver ni {klu sparse}} {error "pulse: unknown solver '$solver'"}
    return [list $method $solver]
}

proc pulse::options {rung} {
    lassign [rung $rung] method solver
    switch -- $method {
        gear {return ".options method=gear maxord=2 reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-14 itl4=40 $solver"}
        trap {return ".options method=trap trtol=7 reltol=2e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-14 itl4=40 $solver"}
        default {return ".options $solver"}
    }
}

# The same rung on the default solver.
proc pulse::default_rung {rung} {
    lassign [rung $rung] method solver
    return [join [concat $method sparse] -]
}

# ngspice names its linear solver at every analysis. A run that names none,
# or another one than its rung asked for, fails.
proc pulse::solver_fault {rung text} {
    set solver [lindex [rung $rung] 1]
    set used [lsort -unique [regexp -all -inline -line {Using (?:KLU|SPARSE)} $text]]
    if {![llength $used]} {return "ngspice named no linear solver"}
    if {$used ne [list "Using [string toupper $solver]"]} {
        return "asked for $solver, ngspice said [join $used {, }]"
    }
    return ""
}

# DECK
# body: circuit lines; saves: vectors to keep; lets: {name expression} pairs,
# each reduced by vecmax and printed as "name = value".
proc pulse::deck {title includes body saves lets rung {steps ""}} {
    variable tstop
    variable tstep
    variable tmax
    variable step_limit
    if {$steps eq ""} {set steps $step_limit}
    set lines [list $title]
    foreach file $includes {lappend lines ".include $file"}
    lappend lines $body [options $rung] ".control" "set num_threads=1" \
        "save [join $saves]" "stop after $steps" \
        "tran $tstep $tstop 0 $tmax uic" \
        "let pulse_points = length(time)" \
        "let pulse_end = time\[pulse_points - 1\]" \
        "echo \"pulse_end = \$&pulse_end\"" \
        "echo \"pulse_points = \$&pulse_points\""
    foreach {name expression} $lets {
        lappend lines "let $name = vecmax($expression)" "echo \"$name = \$&$name\""
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Reads "name = value" lines; a name given twice or a value that is no number fails.
proc pulse::parse {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name ni $names} continue
            if {[dict exists $values $name]} {
                error "pulse: $name printed twice"
            }
            dict set values $name [number $value]
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "pulse: no value for $name"
        }
    }
    return $values
}

# The reason a finished ngspice run failed, from its exit and its
# messages, or "" when it shows none.
proc pulse::fault {status text} {
    if {$status != 0} {
        return "ngspice exited with $status"
    }
    foreach pattern {{timestep too small} {simulation interrupted} {^Error} {singular matrix}
                     {doAnalyses: } {no such vector}} {
        if {[regexp -line -nocase $pattern $text]} {
            return "ngspice: [lindex [regexp -inline -line -nocase ".*$pattern.*" $text] 0]"
        }
    }
    return ""
}

# OPERATING POINT
# The first Newton solve can be singular, for a node joined to nothing but a
# capacitor (a clamp whose RC node is cut) or for the receiver's load centre
# at 2.35 V of common mode. ngspice then finds the operating point by
# stepping, which it reports as finished. Such a point is accepted, and any
# other failure is not.
proc pulse::op_fault {status text} {
    set reason [fault $status $text]
    if {[string match "ngspice: *singular matrix*" $reason] &&
        [regexp -line {^Note: (Transient op|Source stepping|True gmin stepping|Dynamic gmin stepping)( finished| completed)} $text]} {
        return [fault $status [regsub -all -line {^.*singular matrix.*$} $text ""]]
    }
    return $reason
}

# Judges one finished ngspice run: its exit, its messages and whether the
# transient reached its stop time (the deck's own, or tstop) within the
# step count. A transient without uic starts from an operating point, which
# may have been found by stepping.
proc pulse::outcome {status text names {stop ""}} {
    variable tstop
    if {$stop eq ""} {set stop $tstop}
    set reason [op_fault $status $text]
    if {$reason ne ""} {
        return [list fail $reason]
    }
    if {[catch {parse $text [concat pulse_end pulse_points $names]} values]} {
        return [list fail $values]
    }
    if {[dict get $values pulse_end] < $stop * (1 - 1e-9)} {
        return [list fail "the transient stopped at [dict get $values pulse_end] s"]
    }
    return [list ok $values]
}

# The same for a deck with no transient.
proc pulse::static_outcome {status text names} {
    set reason [op_fault $status $text]
    if {$reason ne ""} {
        return [list fail $reason]
    }
    if {[catch {parse $text $names} values]} {
        return [list fail $values]
    }
    return [list ok $values]
}

# The kit's MOS and resistor models are OSDI modules, loaded by .spiceinit
# from ngspice's working folder.
proc pulse::spiceinit {folder} {
    set modules [glob -nocomplain [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]
    if {![llength $modules]} {
        error "pulse: no OSDI module in the kit"
    }
    set channel [open [file join $folder .spiceinit] w]
    foreach module [lsort $modules] {puts $channel "osdi '$module'"}
    close $channel
}

# WORKER POOL
# signoff starts each command with OMP_NUM_THREADS=1, which nproc would
# report as the count, so the count is read without it. signoff also starts
# as many commands side by side as it has cores, so under signoff (with
# SIGNOFF_DIR set) a bench takes a quarter of them: a full machine then
# holds twice as many runs as cores, and a bench left alone still has
# several. Every ngspice runs one thread.
proc pulse::cores {} {
    if {[info exists ::env(ISR_JOBS)]} {
        return [number $::env(ISR_JOBS)]
    }
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
        || ![string is integer -strict $count] || $count <= 0} {
        error "pulse: cannot read the core count"
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return [expr {max(1, $count / 4)}]
    }
    return $count
}

# Runs ngspice on each {key deck_file} job, at most 'jobs' at a time, and
# returns key -> {status text}.
proc pulse::run_all {work jobs} {
    variable pool
    variable texts
    array unset texts
    set pool [dict create queue $work running 0 results {}]
    set limit [expr {max(1, int($jobs))}]
    while {[dict size [dict get $pool results]] < [llength $work] / 2} {
        while {[dict get $pool running] < $limit && [llength [dict get $pool queue]]} {
            set queue [dict get $pool queue]
            dict set pool queue [lrange $queue 2 end]
            start {*}[lrange $queue 0 1]
        }
        vwait ::pulse::pool
    }
    return [dict get $pool results]
}

# ngspice reads .spiceinit from its working folder, so each case runs in its own
proc pulse::start {key file} {
    variable pool
    variable texts
    set texts($key) ""
    dict incr pool running
    set here [pwd]
    cd [file dirname $file]
    set code [catch {open |[list env OMP_NUM_THREADS=1 ngspice -b [file tail $file] </dev/null 2>@1] r} channel]
    cd $here
    if {$code} {
        finish $key 1 "pulse: cannot start ngspice: $channel"
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list pulse::collect $key $channel]
}

proc pulse::collect {key channel} {
    variable texts
    append texts($key) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    finish $key $status $texts($key)
}

proc pulse::finish {key status text} {
    variable pool
    dict incr pool running -1
    dict set pool results $key [list $status $text]
}

# Runs every case down the solver ladder: each rung takes the cases that
# every rung before it failed. cases: key -> {folder deck_command names
# ?stop?}, stop being the deck's own stop time; deck_command is called with
# the rung and the step count appended. rungs defaults to the transient
# ladder; rungs with no method run decks with no transient. Returns key ->
# {ok rung values} or {miss "" reasons}.
proc pulse::ladder {cases jobs {steps ""} {rungs ""}} {
    variable ladder
    if {![llength $rungs]} {set rungs $ladder}
    set results [dict create]
    set reasons [dict create]
    set left [dict keys $cases]
    foreach rung $rungs {
        if {![llength $left]} break
        set method [lindex [rung $rung] 0]
        set work {}
        foreach key $left {
            lassign [dict get $cases $key] folder command
            file mkdir $folder
            spiceinit $folder
            set path [file join $folder $key.$rung.cir]
            set channel [open $path w]
            puts -nonewline $channel [{*}$command $rung $steps]
            close $channel
            lappend work $key $path
        }
        set runs [run_all $work $jobs]
        set failed {}
        foreach key $left {
            lassign [dict get $runs $key] status text
            lassign [dict get $cases $key] folder command names stop
            set channel [open [file join $folder $key.$rung.log] w]
            puts -nonewline $channel $text
            close $channel
            if {$method eq ""} {
                lassign [static_outcome $status $text $names] verdict values
            } else {
                lassign [outcome $status $text $names $stop] verdict values
            }
            if {$verdict eq "ok"} {
                set reason [solver_fault $rung $text]
                if {$reason ne ""} {lassign [list fail $reason] verdict values}
            }
            if {$verdict eq "ok"} {
                dict set results $key [list ok $rung $values]
            } else {
                dict lappend reasons $key "$rung: $values"
                lappend failed $key
            }
        }
        set left $failed
    }
    foreach key $left {
        dict set results $key [list miss "" [dict get $reasons $key]]
    }
    return $results
}

# Runs the given finished cases again on the default solver, each on the
# rung that it finished on: key -> {ok rung values} or {miss "" reasons}.
# A case that finished on the default solver keeps its result.
proc pulse::rerun {cases results keys jobs {steps ""}} {
    set reruns [dict create]
    set groups [dict create]
    foreach key $keys {
        lassign [dict get $results $key] verdict rung
        if {$verdict ne "ok"} {error "pulse: $key did not finish, so it cannot run again"}
        set target [default_rung $rung]
        if {$target eq $rung} {
            dict set reruns $key [dict get $results $key]
        } else {
            dict set groups $target $key [dict get $cases $key]
        }
    }
    dict for {rung group} $groups {
        set reruns [dict merge $reruns [ladder $group $jobs $steps [list $rung]]]
    }
    return $reruns
}

# The largest of the named figures across ok results: {value case rung name}.
proc pulse::worst {results names} {
    set best {}
    foreach key [lsort [dict keys $results]] {
        lassign [dict get $results $key] verdict rung values
        if {$verdict ne "ok"} continue
        foreach name $names {
            set value [dict get $values $name]
            if {![llength $best] || $value > [lindex $best 0]} {
                set best [list $value $key $rung $name]
            }
        }
    }
    if {![llength $best]} {error "pulse: no finished case"}
    return $best
}
