namespace eval budget {}

# FIGURES
proc budget::figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "budget: no $name in\n$text"
    }
    return $value
}

# NETLISTS
# A fifth up diode as a copy of XD4 with its own straps to pad and vdd33 of
# XD4's resistance and its guard on XD4's. No such cell is drawn: four up
# diodes fill the 80 um width, so this is the study's estimate.
proc budget::five_up {netlist path} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    set added 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+isr_esd_dual\M} $line]} {set inside 1}
        if {$inside && [regexp -nocase {^XD4\s+(\S+)\s+(\S+)\s+(\S+)\s+diodevdd_4kv} $line -> vdd pad vss]} {
            lappend lines $line "XD8 vdd33_xd8_vdd pad_xd8_pad $vss diodevdd_4kv"
            continue
        }
        if {$inside && [regexp -nocase {^R\S+\s+pad\s+pad_xd4_pad\s+(\S+)} $line -> ohms]} {
            lappend lines $line "Rfive_pad pad pad_xd8_pad $ohms"
            incr added
            continue
        }
        if {$inside && [regexp -nocase {^R\S+\s+vdd33\s+vdd33_xd4_vdd\s+(\S+)} $line -> ohms]} {
            lappend lines $line "Rfive_vdd33 vdd33 vdd33_xd8_vdd $ohms"
            incr added
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {set inside 0}
        lappend lines $line
    }
    if {$added != 2} {error "budget: XD4's straps to pad and vdd33 not found in $netlist"}
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# The chain's cells with isr_clamp_rc_hv swapped for another extraction
proc budget::swap_clamp {netlist clamp path} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regsub -nocase {\n\.subckt isr_clamp_rc_hv .*?\n\.ends[^\n]*} $text "" text]} {
        error "budget: no isr_clamp_rc_hv in $netlist"
    }
    set channel [open $clamp]
    append text \n [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# CROSSINGS
# Where a figure first reaches its bound over the resistances, linear in the
# gate and in the logarithm of the reverse current.
proc budget::crossing {points bound logarithmic} {
    if {![llength $points] || [llength $points] % 2} {error "budget: points '$points' are not resistance and value pairs"}
    foreach number [concat $points [list $bound]] {
        if {![string is double -strict $number]} {error "budget: '$number' is not a number"}
    }
    if {$logarithmic} {
        foreach {ohms value} [concat $points [list 0 $bound]] {
            if {$value <= 0} {error "budget: a logarithmic crossing needs values above 0, not $value"}
        }
    }
    set previous {}
    foreach {ohms value} $points {
        if {$value >= $bound} {
            if {![llength $previous]} {return 0}
            lassign $previous low below
            if {$logarithmic} {
                set share [expr {(log($bound) - log($below)) / (log($value) - log($below))}]
            } else {
                set share [expr {double($bound - $below) / ($value - $below)}]
            }
            return [format %.1f [expr {($low + $share * ($ohms - $low)) * 1e3}]]
        }
        set previous [list $ohms $value]
    }
    return "over [format %.0f [expr {[lindex $points end-1] * 1e3}]]"
}
