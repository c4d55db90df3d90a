#!/usr/bin/env tclsh

namespace eval fingers {
    variable kinds {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
}

# NUMBERS
proc fingers::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> mantissa scale]} {
        error "'$text' is not a number"
    }
    if {$scale eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $scale]]}]
}

proc fingers::count {text} {
    if {![string is integer -strict $text] || $text < 1} {
        error "'$text' is not a positive whole number"
    }
    return $text
}

# Sizes are kept in um to 0.1 nm, well under the 5 nm grid, so that a
# width that went through a division still meets its drawn twin.
proc fingers::um {metres} {
    regsub {\.?0+$} [format %.4f [expr {$metres * 1e6}]] ""
}

# NETLIST READING
proc fingers::cards {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read '$path'"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set cards {}
    set number 0
    foreach line $lines {
        incr number
        if {[string match +* $line]} {
            if {[llength $cards] == 0} {
                error "line $number of '$path' continues nothing"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

proc fingers::device {text} {
    variable kinds
    set words [regexp -all -inline {\S+} $text]
    set positions {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            if {[dict size $parameters] > 0} {
                error "'$word' after the parameters"
            }
            lappend positions $word
        } elseif {[regexp {^([^=]+)=([^=]+)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } else {
            error "unparsed parameter '$word'"
        }
    }
    if {[llength $positions] < 2} {
        error "no terminals or model"
    }
    set model [string tolower [lindex $positions end]]
    set is_mos [expr {$model in $kinds}]
    if {!$is_mos && [string match -nocase m* $text]} {
        error "unknown MOS model '[lindex $positions end]'"
    }
    if {!$is_mos} {
        foreach word $positions {
            if {[string tolower $word] in $kinds} {
                error "MOS model '$word' is not the last name"
            }
        }
        return [list $model]
    }
    if {[llength $positions] != 5} {
        error "[expr {[llength $positions] - 1}] terminals in place of 4"
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "no $key"
        }
    }
    set width [number [dict get $parameters w]]
    set length [number [dict get $parameters l]]
    set gates 1
    set multiplier 1
    if {[dict exists $parameters ng]} {set gates [count [dict get $parameters ng]]}
    if {[dict exists $parameters m]} {set multiplier [count [dict get $parameters m]]}
    if {$width <= 0 || $length <= 0} {
        error "w or l not above 0"
    }
    return [list $model [list [um [expr {$width / $gates}]] [um $length]] [expr {$gates * $multiplier}]]
}

# Returns {kind {{w l} count ...} ...}, finger widths and lengths in um.
# Only the cell's own subcircuit is read; a call of another subcircuit of the
# same file fails, since its fingers would otherwise go unseen.
proc fingers::read_netlist {path cell} {
    set cards [cards $path]
    set defined {}
    foreach card $cards {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} [lindex $card 1] -> name]} {
            lappend defined [string tolower $name]
        }
    }
    if {[string tolower $cell] ni $defined} {
        error "no subcircuit $cell in '$path'"
    }

    set inside 0
    set closed 0
    set fingers {}
    foreach card $cards {
        lassign $card number text
        set trimmed [string trim $text]
        if {!$inside} {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $trimmed -> name] && [string equal -nocase $name $cell]} {
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\.ends\M} $trimmed]} {
            set closed 1
            break
        }
        if {$trimmed eq "" || [string match {[*.]*} $trimmed]} continue
        if {![string match -nocase {[a-z]*} $trimmed]} {
            error "unparsed line $number of '$path': $trimmed"
        }
        if {![string match -nocase {[mx]*} $trimmed]} continue
        if {[catch {device $trimmed} result]} {
            error "unparsed line $number of '$path': $result: $trimmed"
        }
        lassign $result model size count
        if {$model in $defined} {
            error "line $number of '$path' calls subcircuit $model, and only a flat cell is read"
        }
        if {$size eq ""} continue
        dict update fingers $model sizes {
            dict incr sizes $size $count
        }
    }
    if {!$closed} {
        error "subcircuit $cell in '$path' has no .ends"
    }
    return $fingers
}

# COMPARISON
proc fingers::by_size {left right} {
    foreach a $left b $right {
        if {$a != $b} {
            return [expr {$a < $b ? -1 : 1}]
        }
    }
    return 0
}

proc fingers::differences {schematic layout} {
    set lines {}
    foreach kind [lsort -unique [concat [dict keys $schematic] [dict keys $layout]]] {
        set drawn [expr {[dict exists $schematic $kind] ? [dict get $schematic $kind] : {}}]
        set built [expr {[dict exists $layout $kind] ? [dict get $layout $kind] : {}}]
        foreach size [lsort -unique -command by_size [concat [dict keys $drawn] [dict keys $built]]] {
            set left [expr {[dict exists $drawn $size] ? [dict get $drawn $size] : 0}]
            set right [expr {[dict exists $built $size] ? [dict get $built $size] : 0}]
            if {$left != $right} {
                lassign $size width length
                lappend lines "$kind w $width l $length um: $left fingers in the schematic, $right in the layout"
            }
        }
    }
    return $lines
}

proc fingers::check {cell schematic_path layout_path} {
    if {[catch {read_netlist $schematic_path $cell} schematic]} {
        error "schematic netlist: $schematic"
    }
    if {[catch {read_netlist $layout_path $cell} layout]} {
        error "layout netlist: $layout"
    }
    if {[dict size $schematic] == 0 && [dict size $layout] == 0} {
        error "no MOS device in either netlist"
    }
    set totals {}
    foreach kind [lsort [dict keys $schematic]] {
        set sizes [dict get $schematic $kind]
        lappend totals "$kind [tcl::mathop::+ {*}[dict values $sizes]]"
    }
    return [dict create differences [differences $schematic $layout] totals $totals]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: fingers.tcl ?--schematic FILE? ?--layout FILE? CELL ..."
    source [file join [file dirname [file normalize [info script]]] arguments.tcl]
    lassign [arguments::cells $argv $usage {--schematic --layout} {--schematic --layout}] paths cells

    set failed 0
    foreach cell $cells {
        set schematic [file join build xschem $cell.spice]
        set layout [file join build extracted $cell.spice]
        if {[dict exists $paths --schematic]} {set schematic [dict get $paths --schematic]}
        if {[dict exists $paths --layout]} {set layout [dict get $paths --layout]}

        if {[catch {fingers::check $cell $schematic $layout} result]} {
            puts "$cell error: $result"
            set failed 1
            continue
        }
        set differences [dict get $result differences]
        if {[llength $differences] == 0} {
            puts "$cell match: [join [dict get $result totals] {, }] fingers"
            continue
        }
        puts "$cell mismatch:"
        foreach line $differences {
            puts "    $line"
        }
        set failed 1
    }
    exit $failed
}
