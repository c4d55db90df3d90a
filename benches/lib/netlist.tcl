namespace eval netlist {}

# Reads the subcircuits of a SPICE file: name -> {ports {...} lines {...}},
# each line a list of tokens with continuations joined.
proc netlist::read {path} {
    if {![file readable $path]} {
        error "netlist: cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set cells [dict create]
    set current ""
    foreach line $joined {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        set tokens [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $tokens 0] {
            .subckt {
                if {$current ne ""} {error "netlist: .subckt inside $current in $path"}
                set current [lindex $tokens 1]
                set ports {}
                foreach token [lrange $tokens 2 end] {
                    if {[string first = $token] >= 0 || $token eq "params:"} break
                    lappend ports $token
                }
                dict set cells $current [dict create ports $ports lines {}]
            }
            .ends {
                if {$current eq ""} {error "netlist: .ends with no .subckt in $path"}
                set current ""
            }
            default {
                if {$current ne ""} {dict with cells $current {lappend lines $tokens}}
            }
        }
    }
    if {$current ne ""} {error "netlist: $current has no .ends in $path"}
    return $cells
}

# Subcircuit instances of a cell: {name model nets} for each X line.
proc netlist::instances {cells cell} {
    set found {}
    foreach tokens [dict get $cells $cell lines] {
        if {![string match x* [lindex $tokens 0]]} continue
        set plain {}
        foreach token [lrange $tokens 1 end] {
            if {[string first = $token] >= 0} break
            lappend plain $token
        }
        lappend found [list [lindex $tokens 0] [lindex $plain end] [lrange $plain 0 end-1]]
    }
    return $found
}

# Diode elements of a cell, by name.
proc netlist::diodes {cells cell} {
    set found {}
    foreach tokens [dict get $cells $cell lines] {
        if {[string match d* [lindex $tokens 0]]} {lappend found [lindex $tokens 0]}
    }
    return $found
}

# An instance line that connects a cell's ports by name.
proc netlist::instance {cells cell name connections} {
    if {![dict exists $cells $cell]} {
        error "netlist: no subcircuit $cell"
    }
    set nets {}
    foreach port [dict get $cells $cell ports] {
        if {![dict exists $connections $port]} {
            error "netlist: no net for port $port of $cell"
        }
        lappend nets [dict get $connections $port]
    }
    if {[dict size $connections] != [llength $nets]} {
        error "netlist: $cell has ports [dict get $cells $cell ports], not [dict keys $connections]"
    }
    return "$name [join $nets] $cell"
}

# ngspice reads a value such as 45#0e-6 as its leading number and goes on,
# so each name=value token of every cell must be a number (with any unit
# letters), a parameter name or a quoted or braced expression.
proc netlist::check_values {cells} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?[a-z]*$}
    dict for {cell facts} $cells {
        foreach tokens [dict get $facts lines] {
            foreach token [lrange $tokens 1 end] {
                if {![regexp {^[^=]+=(.*)$} $token -> value]} continue
                if {[regexp $number $value] || [regexp {^[a-z_][a-z0-9_]*$} $value]
                    || [regexp {^['\{"]} $value]} continue
                error "netlist: unreadable value $token in $cell"
            }
        }
    }
}
