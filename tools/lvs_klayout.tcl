#!/usr/bin/env tclsh

namespace eval lvs {
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python"}]
    variable limit_seconds 600
    variable run_modes {deep flat}
}

proc lvs::deck_path {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
    if {![file readable $path]} {
        error "cannot find the kit's LVS deck '$path'"
    }
    return $path
}

# LVSDB PARSER
# Items are {atom TEXT} or {node KEY ITEMS}. A key is written against its
# opening parenthesis, so "B(" and "B (" are not the same.
proc lvs::tokens {text} {
    regexp -all -inline {[^\s()']+\(|'(?:[^'\\]|\\.)*'|[^\s()']+|[()]} $text
}

proc lvs::items {tokens positionName} {
    upvar 1 $positionName position
    set items {}
    set count [llength $tokens]
    while {$position < $count} {
        set token [lindex $tokens $position]
        if {$token eq ")"} {
            return $items
        }
        incr position
        if {$token eq "("} {
            set key ""
        } elseif {[string index $token end] eq "("} {
            set key [string range $token 0 end-1]
        } else {
            lappend items [list atom $token]
            continue
        }
        set children [items $tokens position]
        if {$position >= $count} {
            error "unbalanced parentheses"
        }
        incr position
        lappend items [list node $key $children]
    }
    return $items
}

proc lvs::read_lvsdb {path} {
    if {![file readable $path]} {
        error "no result database '$path'"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {[string trim [lindex $lines 0]] ne "#%lvsdb-klayout"} {
        error "'$path' is not a KLayout LVS database"
    }
    set body {}
    foreach line $lines {
        if {![string match "#*" [string trimleft $line]]} {
            lappend body $line
        }
    }
    set tokens [tokens [join $body \n]]
    set position 0
    if {[catch {items $tokens position} tree] || $position != [llength $tokens]} {
        error "unparsed LVS database '$path': unbalanced parentheses"
    }
    set sections {}
    foreach item $tree {
        lassign $item kind key children
        if {$kind eq "node" && $key in {J H Z}} {
            dict set sections $key $children
        }
    }
    foreach key {J H Z} {
        if {![dict exists $sections $key]} {
            error "unparsed LVS database '$path': no $key section"
        }
    }
    return $sections
}

proc lvs::atoms {children} {
    set result {}
    foreach item $children {
        if {[lindex $item 0] eq "atom"} {
            lappend result [unquote [lindex $item 1]]
        }
    }
    return $result
}

proc lvs::nodes {children key} {
    set result {}
    foreach item $children {
        lassign $item kind name grandchildren
        if {$kind eq "node" && $name eq $key} {
            lappend result $grandchildren
        }
    }
    return $result
}

proc lvs::unquote {text} {
    if {[string match '*' $text]} {
        return [regsub -all {\\(.)} [string range $text 1 end-1] {\1}]
    }
    return $text
}

# DEVICE COUNTS
proc lvs::abstracts {section} {
    set abstracts {}
    foreach abstract [nodes $section D] {
        lassign [atoms $abstract] name class
        dict set abstracts $name $class
    }
    return $abstracts
}

# A device's count is its m where its class has one, so the two diodes that
# the deck combines into one m=2 device still count as two.
proc lvs::circuit_devices {section} {
    set abstracts [abstracts $section]
    set circuits {}
    foreach circuit [nodes $section X] {
        set name [string tolower [lindex [atoms $circuit] 0]]
        set devices {}
        foreach device [nodes $circuit D] {
            lassign [atoms $device] id class
            if {[dict exists $abstracts $class]} {
                set class [dict get $abstracts $class]
            }
            set count 1
            foreach parameter [nodes $device E] {
                lassign [atoms $parameter] parameter_name value
                if {$parameter_name eq "m"} {
                    if {![string is double -strict $value]} {
                        error "unparsed multiplier '$value' on device $id of $name"
                    }
                    set count $value
                }
            }
            add devices [string tolower $class] $count
        }
        set instances {}
        foreach instance [nodes $circuit X] {
            lappend instances [string tolower [lindex [atoms $instance] 1]]
        }
        dict set circuits $name [dict create devices $devices instances $instances]
    }
    return $circuits
}

proc lvs::add {countsName class count} {
    upvar 1 $countsName counts
    set sum $count
    if {[dict exists $counts $class]} {
        set sum [expr {[dict get $counts $class] + $count}]
    }
    dict set counts $class $sum
}

proc lvs::device_counts {circuits top} {
    set top [string tolower $top]
    if {![dict exists $circuits $top]} {
        error "no circuit $top"
    }
    set counts [dict get $circuits $top devices]
    foreach instance [dict get $circuits $top instances] {
        dict for {class count} [device_counts $circuits $instance] {
            add counts $class $count
        }
    }
    return $counts
}

# CROSS-REFERENCE
proc lvs::cross_reference {section} {
    set pairs {}
    set messages {}
    foreach entry [nodes $section X] {
        set names {}
        set status ""
        set index 0
        foreach item $entry {
            lassign $item kind text
            if {$kind eq "node" && $text eq "" && $index < 2} {
                lappend names ""
            } elseif {$kind eq "atom" && $index < 2} {
                lappend names [string tolower [unquote $text]]
            } elseif {$kind eq "atom" && $index == 2} {
                set status $text
            } else {
                break
            }
            incr index
        }
        if {[llength $names] != 2} {
            error "unparsed cross-reference entry"
        }
        lappend pairs [list {*}$names $status]
        foreach log [nodes $entry L] {
            foreach message [nodes $log M] {
                set severity [lindex [atoms $message] 0]
                foreach text [nodes $message B] {
                    lappend messages [list $severity [lindex [atoms $text] 0]]
                }
            }
        }
    }
    return [dict create pairs $pairs messages $messages]
}

proc lvs::device_names {section cell} {
    set abstracts [abstracts $section]
    set names {}
    foreach circuit [nodes $section X] {
        if {[string tolower [lindex [atoms $circuit] 0]] ne [string tolower $cell]} continue
        foreach device [nodes $circuit D] {
            lassign [atoms $device] id class
            if {[dict exists $abstracts $class]} {
                set class [dict get $abstracts $class]
            }
            set name [lindex [atoms [lindex [nodes $device I] 0]] 0]
            if {$name eq ""} {set name $id}
            dict set names $id "$name ([string tolower $class])"
        }
    }
    return $names
}

proc lvs::unmatched_devices {sections cell} {
    set layout_names [device_names [dict get $sections J] $cell]
    set schematic_names [device_names [dict get $sections H] $cell]
    set lines {}
    foreach entry [nodes [dict get $sections Z] X] {
        if {[string tolower [lindex [atoms $entry] 0]] ne [string tolower $cell]} continue
        foreach pairing [nodes $entry Z] {
            foreach device [nodes $pairing D] {
                lassign $device layout schematic
                lassign $layout layout_kind layout_id
                lassign $schematic schematic_kind schematic_id
                if {$layout_kind eq "node" && [dict exists $schematic_names $schematic_id]} {
                    lappend lines "schematic device [dict get $schematic_names $schematic_id] has no layout partner"
                } elseif {$schematic_kind eq "node" && [dict exists $layout_names $layout_id]} {
                    lappend lines "layout device [dict get $layout_names $layout_id] has no schematic partner"
                }
            }
        }
    }
    return $lines
}

# RESULT
# run_lvs.py exits 0 on a mismatch and its summary table says PASS when KLayout
# crashed, so the verdict is taken from KLayout's own log and the database,
# and both must say match.
proc lvs::read_result {cell run_dir layout_name} {
    set log_path [file join $run_dir $layout_name.log]
    if {![file readable $log_path]} {
        error "no KLayout log '$log_path'"
    }
    set channel [open $log_path]
    set log [read $channel]
    close $channel
    set log_match [string match "*INFO : Congratulations! Netlists match.*" $log]
    set log_mismatch [string match "*ERROR : Netlists don't match*" $log]
    if {$log_match == $log_mismatch} {
        error "no verdict line in '$log_path'"
    }

    set sections [read_lvsdb [file join $run_dir $layout_name.lvsdb]]
    set layout [circuit_devices [dict get $sections J]]
    set schematic [circuit_devices [dict get $sections H]]
    if {[catch {device_counts $layout $cell} layout_counts]} {
        error "layout netlist: $layout_counts"
    }
    if {[catch {device_counts $schematic $cell} schematic_counts]} {
        error "schematic netlist: $schematic_counts"
    }
    set reference [cross_reference [dict get $sections Z]]

    set database_match [expr {[llength [dict get $reference pairs]] > 0}]
    set found 0
    foreach pair [dict get $reference pairs] {
        lassign $pair layout_name_pair schematic_name status
        if {$status ni {1 W X S 0 ""}} {
            error "unparsed cross-reference status '$status'"
        }
        if {$status ni {1 W}} {set database_match 0}
        if {$layout_name_pair eq [string tolower $cell]} {set found 1}
    }
    if {!$found} {
        error "cell $cell is not in the cross-reference"
    }
    if {$log_match && !$database_match} {
        error "the log reports a match that the database does not"
    }

    set details {}
    foreach message [dict get $reference messages] {
        lassign $message severity text
        if {$severity eq "E"} {
            lappend details $text
        }
    }
    lappend details {*}[unmatched_devices $sections $cell]
    return [dict create verdict [expr {$log_match ? "match" : "mismatch"}] \
        layout $layout_counts schematic $schematic_counts details $details]
}

proc lvs::summary {cell result} {
    set layout [dict get $result layout]
    set schematic [dict get $result schematic]
    set classes [lsort -unique [concat [dict keys $layout] [dict keys $schematic]]]
    set counts {}
    foreach class $classes {
        set left [expr {[dict exists $layout $class] ? [dict get $layout $class] : 0}]
        set right [expr {[dict exists $schematic $class] ? [dict get $schematic $class] : 0}]
        lappend counts [format "%s %g/%g" $class $left $right]
    }
    if {[llength $counts] == 0} {
        set counts [list "no devices"]
    }
    return "$cell [dict get $result verdict]: [join $counts {, }] (layout/schematic)"
}

# DECK RUN
proc lvs::run {cell gds netlist run_dir {mode deep}} {
    variable python
    variable limit_seconds
    variable run_modes

    if {$mode ni $run_modes} {
        error "unknown run mode '$mode'"
    }
    if {![file isfile $gds] || ![file readable $gds]} {
        error "cannot read GDS '$gds'"
    }
    if {![file isfile $netlist] || ![file readable $netlist]} {
        error "cannot read netlist '$netlist'"
    }
    set deck [deck_path]

    # stale results from an earlier run must never be read as this run's
    file mkdir $run_dir
    foreach pattern {*.lvsdb *.log *_extracted.cir deck.txt} {
        file delete -- {*}[glob -nocomplain -directory $run_dir $pattern]
    }

    set command [list timeout $limit_seconds $python $deck --layout [file normalize $gds] \
        --netlist [file normalize $netlist] --run_dir [file normalize $run_dir] \
        --topcell $cell --run_mode $mode]
    set output [file join $run_dir deck.txt]
    if {[catch {exec {*}$command >& $output} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run the deck: $message"
        }
        set exit_code [lindex $code 2]
        if {$exit_code == 124} {
            error "the deck timed out after $limit_seconds s"
        }
        error "the deck failed with exit code $exit_code[first_error $output]"
    }

    set layout_name [lindex [split [file tail $gds] .] 0]
    return [read_result $cell $run_dir $layout_name]
}

proc lvs::first_error {path} {
    if {[catch {open $path} channel]} {
        return ""
    }
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[regexp {\| ERROR +\| KLayout stderr: (.*)$} $line -> text]} {
            return ": [string trim $text]"
        }
    }
    foreach line $lines {
        if {[regexp {\| ERROR +\| (.*)$} $line -> text]} {
            return ": [string trim $text]"
        }
    }
    return ""
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: lvs_klayout.tcl ?--build DIR? ?--mode deep|flat? ?--gds FILE? ?--netlist FILE? ?--run-dir DIR? CELL ..."
    source [file join [file dirname [file normalize [info script]]] arguments.tcl]
    lassign [arguments::cells $argv $usage {--build --mode --gds --netlist --run-dir} {--gds --netlist --run-dir}] paths cells
    set build [expr {[dict exists $paths --build] ? [dict get $paths --build] : "build"}]
    set mode [expr {[dict exists $paths --mode] ? [dict get $paths --mode] : "deep"}]

    set failed 0
    foreach cell $cells {
        set gds [file join $build gds $cell.gds]
        set netlist [file join $build xschem lvs $cell.spice]
        set run_dir [file join $build lvs $cell]
        if {[dict exists $paths --gds]} {set gds [dict get $paths --gds]}
        if {[dict exists $paths --netlist]} {set netlist [dict get $paths --netlist]}
        if {[dict exists $paths --run-dir]} {set run_dir [dict get $paths --run-dir]}

        if {[catch {lvs::run $cell $gds $netlist $run_dir $mode} result]} {
            puts "$cell error: $result"
            set failed 1
            continue
        }
        puts [lvs::summary $cell $result]
        if {[dict get $result verdict] ne "match"} {
            foreach line [dict get $result details] {
                puts "    $line"
            }
            set failed 1
        }
    }
    exit $failed
}
