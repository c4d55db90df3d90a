# Reads each PIN's USE from a LEF and holds it to the net's kind: the supplies
# are POWER or GROUND, every other pin SIGNAL.
namespace eval lef_uses {
    variable supplies {vdd33 POWER vdd POWER iovss GROUND}
}

# pin -> use, in the file's order
proc lef_uses::read {path} {
    if {[catch {open $path} channel]} {error "lef_uses: cannot read $path"}
    set text [::read $channel]
    close $channel
    set uses [dict create]
    set pin ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            PIN {
                if {$pin ne ""} {error "lef_uses: $path:$number: PIN $pin has no END"}
                if {[llength $words] != 2} {error "lef_uses: $path:$number: unreadable PIN line"}
                set pin [lindex $words 1]
                dict set uses $pin ""
            }
            USE {
                if {$pin eq ""} continue
                if {[llength $words] != 3 || [lindex $words 2] ne ";"} {
                    error "lef_uses: $path:$number: unreadable USE line"
                }
                dict set uses $pin [lindex $words 1]
            }
            END {
                if {$pin ne "" && [lindex $words 1] eq $pin} {set pin ""}
            }
        }
    }
    if {$pin ne ""} {error "lef_uses: $path: PIN $pin has no END"}
    if {![dict size $uses]} {error "lef_uses: $path has no PIN"}
    return $uses
}

# Each pin whose use is missing or wrong, as "pin: reason"
proc lef_uses::check {path} {
    variable supplies
    set wrong {}
    dict for {pin use} [read $path] {
        set expected [expr {[dict exists $supplies $pin] ? [dict get $supplies $pin] : "SIGNAL"}]
        if {$use eq ""} {
            lappend wrong "$pin: no USE, $expected expected"
        } elseif {$use ne $expected} {
            lappend wrong "$pin: USE $use, $expected expected"
        }
    }
    return $wrong
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set failed 0
    foreach path $argv {
        if {[catch {lef_uses::check $path} wrong]} {
            puts stderr $wrong
            set failed 1
            continue
        }
        foreach line $wrong {puts stderr "$path: $line"}
        if {[llength $wrong]} {set failed 1}
    }
    if {![llength $argv]} {
        puts stderr "usage: tclsh tools/lef_uses.tcl FILE.lef ..."
        set failed 1
    }
    exit $failed
}
