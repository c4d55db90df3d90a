namespace eval wiring {
    # An R line does not say its layer, so every one takes the largest metal
    # coefficient, TopMetal2's (SG13G2 Process Specification section 2.13).
    variable coefficient 3800e-6
    variable reference 25
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable copy wiring.spice
}

# NUMBERS
# Plain decimal or exponent form only: Tcl would also take nan, inf, hex
# and padded text as doubles.
proc wiring::number {text what} {
    if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        set value [expr {double($text)}]
        if {abs($value) < Inf} {return $value}
    }
    error "wiring: $what '$text' is not a number"
}

# ohms, or empty if unreadable
proc wiring::ohms {text} {
    variable scales
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|mil|m|u|n|p|f)?(?:ohms?)?$}
    if {![regexp -nocase $pattern $text -> mantissa scale]} {return ""}
    set value [expr {double($mantissa)}]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    if {!(abs($value) < Inf)} {return ""}
    return $value
}

# FACTOR
proc wiring::factor {temperature} {
    variable coefficient
    variable reference
    set factor [expr {1 + $coefficient * ([number $temperature temperature] - $reference)}]
    if {$factor <= 0} {
        error "wiring: at $temperature C the linear coefficient gives a factor of [format %.3g $factor], not above 0"
    }
    return $factor
}

# TEMPERATURE
# exactly one .temp
proc wiring::header_temperature {path} {
    set found [temp_lines $path]
    if {![llength $found]} {error "wiring: $path has no .temp line"}
    if {[llength $found] > 1} {error "wiring: $path has [llength $found] .temp lines"}
    return [number [lindex $found 0] ".temp in $path"]
}

proc wiring::temp_lines {path} {
    if {[catch {open $path} channel]} {error "wiring: cannot read $path"}
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.temp\M\s*=?\s*(.*?)\s*$} $line -> value]} {lappend found $value}
    }
    return $found
}

# signoff's SIGNOFF_TEMP when it runs the bench, else the header's .temp.
# Under signoff the header's .temp must agree, since the devices take theirs
# from it.
proc wiring::run_temperature {header} {
    if {![info exists ::env(SIGNOFF_TEMP)]} {
        return [header_temperature $header]
    }
    set temperature [number $::env(SIGNOFF_TEMP) SIGNOFF_TEMP]
    if {[llength [temp_lines $header]]} {
        set written [header_temperature $header]
        if {$written != $temperature} {
            error "wiring: SIGNOFF_TEMP is $::env(SIGNOFF_TEMP) C but $header sets .temp [format %g $written]"
        }
    }
    return $temperature
}

# COPY
proc wiring::heat {source target temperature} {
    set factor [factor $temperature]
    if {[file normalize $source] eq [file normalize $target]} {
        error "wiring: the copy would overwrite $source"
    }
    if {[catch {open $source} channel]} {error "wiring: cannot read $source"}
    set text [read $channel]
    close $channel

    # ngspice joins a + line to the last statement across comment and blank
    # lines, so a continuation goes to that statement, not the line above.
    set groups {}
    set statement -1
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set trimmed [string trim $line]
        if {[string match +* $trimmed]} {
            if {$statement < 0} {error "wiring: $source line $number: a continuation with no statement before it"}
            lset groups $statement 1 end+1 $line
        } elseif {$trimmed eq "" || [string match {\**} $trimmed]} {
            lappend groups [list $number [list $line]]
        } else {
            lappend groups [list $number [list $line]]
            set statement [expr {[llength $groups] - 1}]
        }
    }

    # Control blocks hold commands such as reset, not elements. An R line with
    # more than its value is refused, since a tc1 there would scale it twice.
    set lines {}
    set count 0
    set control 0
    foreach group $groups {
        lassign $group first physical
        set joined [string trim [join [lmap line $physical {string trimleft [string trim $line] +}]]]
        set tokens [regexp -all -inline {\S+} $joined]
        switch -nocase -- [lindex $tokens 0] {
            .control {set control 1}
            .endc {set control 0}
        }
        if {$control || ![string match -nocase r* [lindex $tokens 0]]} {
            lappend lines {*}$physical
            continue
        }
        set value [expr {[llength $tokens] == 4 ? [ohms [lindex $tokens 3]] : ""}]
        if {$value eq ""} {
            error "wiring: $source line $first: cannot scale '$joined', which is not an R element with a name, two nodes and a number"
        }
        lappend lines "[join [lrange $tokens 0 2]] [format %.9g [expr {$value * $factor}]]"
        incr count
    }

    set channel [open $target w]
    puts $channel [join $lines \n]
    close $channel
    return [dict create count $count factor $factor]
}

# BENCHES
# copy in the run folder
proc wiring::prepare {options} {
    variable copy
    set temperature [run_temperature [dict get $options header]]
    set folder [dict get $options dir]
    file mkdir $folder
    set path [file join $folder $copy]
    set facts [heat [dict get $options netlist] $path $temperature]
    return [dict merge [dict create path $path temperature $temperature] $facts]
}

proc wiring::describe {facts} {
    variable coefficient
    dict with facts {}
    set resistors [expr {$count == 1 ? "resistor" : "resistors"}]
    return "wiring: $count $resistors scaled by [format %.3f $factor] for [format %g $temperature] C\
        with TopMetal2's [format %g [expr {$coefficient * 1e6}]] ppm/K, the largest metal coefficient\
        (SG13G2 Process Specification section 2.13); vias take the same, as none is documented for them,\
        from their target resistance rather than their maximum (section 2.14)"
}
