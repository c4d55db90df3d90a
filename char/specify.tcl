#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] lib liberty.tcl]

namespace eval specify {
    variable usage "usage: tclsh char/specify.tcl --model FILE.v --lib FAST.lib,TYPICAL.lib,SLOW.lib|TYPICAL.lib --slew NS --load PF --out FILE.v"
    variable generator char/specify.tcl
}

# OPTIONS
proc specify::options {argv} {
    variable usage
    set options [dict create]
    foreach {name value} $argv {
        if {$name ni {--model --lib --slew --load --out} || $value eq "" || [dict exists $options $name]} {
            error $usage
        }
        dict set options $name $value
    }
    if {[llength $argv] % 2 || [dict size $options] != 5} {error $usage}
    dict set options --lib [split [dict get $options --lib] ,]
    if {[llength [dict get $options --lib]] ni {1 3}} {error $usage}
    foreach name {--slew --load} {
        set value [dict get $options $name]
        if {![string is double -strict $value] || $value < 0} {error "specify: $name '$value' is not a number of zero or more"}
    }
    return $options
}

# LIBERTY
proc specify::check_units {library} {
    set file [dict get $library file]
    set time [expr {[dict exists $library attributes time_unit] ? [dict get $library attributes time_unit] : ""}]
    if {$time ne "1ns"} {error "specify: $file: the time unit must be 1ns, not '$time'"}
    set load [expr {[dict exists $library complex capacitive_load_unit] ? [dict get $library complex capacitive_load_unit] : ""}]
    if {[llength $load] != 1 || [llength [lindex $load 0]] != 2
            || ![string is double -strict [lindex $load 0 0]] || [lindex $load 0 0] != 1
            || ![string equal -nocase [lindex $load 0 1] pf]} {
        error "specify: $file: the load unit must be 1 pf, not '[join [lindex $load 0] ,]'"
    }
}

# Arcs of the cell, in the first library's order, as {pin related}. Every
# pin named in an output's function must have its arc, and every library
# must hold the same cells and the same arcs.
proc specify::arcs {libraries cell ports} {
    set first [lindex $libraries 0]
    set cells [lsort [lmap group [liberty::children $first cell] {dict get $group name}]]
    set arcs [liberty::arcs $first $cell]
    foreach library [lrange $libraries 1 end] {
        set file [dict get $library file]
        if {[lsort [lmap group [liberty::children $library cell] {dict get $group name}]] ne $cells} {
            error "specify: the cells of $file differ from those of [dict get $first file]"
        }
        if {[lsort [liberty::arcs $library $cell]] ne [lsort $arcs]} {
            error "specify: the arcs of $cell in $file differ from those in [dict get $first file]"
        }
    }

    set file [dict get $first file]
    foreach arc $arcs {
        lassign $arc pin related sense type
        if {$type ne "combinational"} {error "specify: $file: the $type arc from $related to $pin of $cell is not supported"}
        foreach port [list $pin $related] {
            if {$port ni $ports} {error "specify: $file: $cell has an arc on $port, which the model does not have"}
        }
    }
    foreach pin [liberty::children [liberty::cell $first $cell] pin] {
        if {![dict exists $pin attributes direction] || [dict get $pin attributes direction] ne "output"} continue
        set name [lindex [dict get $pin name] 0]
        set function [expr {[dict exists $pin attributes function] ? [dict get $pin attributes function] : ""}]
        foreach related [lsort -unique [regexp -all -inline {[A-Za-z_][\w\[\]]*} $function]] {
            if {![llength [lsearch -all -exact -index 1 [lsearch -all -inline -exact -index 0 $arcs $name] $related]]} {
                error "specify: $file: $cell has no arc from $related to $name, which its function names"
            }
        }
    }
    if {![llength $arcs]} {error "specify: $file: $cell has no timing arc"}
    set pairs [dict create]
    foreach arc $arcs {dict set pairs [lrange $arc 0 1] {}}
    dict keys $pairs
}

# Delay of one table at the slew and load, to 1 ps
proc specify::delay {library cell pin related kind slew load} {
    if {[catch {
        liberty::lookup [liberty::table $library $cell $pin $related $kind] $slew $load
    } value]} {
        error "specify: [dict get $library file]: $kind from $related to $pin of $cell: [regsub {^liberty: } $value {}]"
    }
    format %.3f $value
}

# MODEL
proc specify::read_model {path} {
    if {[catch {open $path} channel]} {error "specify: cannot read $path"}
    set text [read $channel]
    close $channel
    return $text
}

# Names the libraries in the first line, with a pattern when they share a
# folder (lib/isr_*.lib).
proc specify::sources {paths} {
    if {[llength [lsort -unique $paths]] == 1} {return [lindex $paths 0]}
    if {[llength [lsort -unique [lmap path $paths {file dirname $path}]]] != 1} {
        return [join $paths ", "]
    }
    set names [lmap path $paths {file tail $path}]
    set name [lindex $names 0]
    set shortest [tcl::mathfunc::min {*}[lmap name $names {string length $name}]]
    set prefix 0
    while {$prefix < $shortest && [llength [lsort -unique [lmap name $names {string index $name $prefix}]]] == 1} {incr prefix}
    set suffix 0
    while {$prefix + $suffix < $shortest
            && [llength [lsort -unique [lmap name $names {string index $name end-$suffix}]]] == 1} {incr suffix}
    set head [string range $name 0 $prefix-1]
    set tail [expr {$suffix ? [string range $name end-[expr {$suffix - 1}] end] : ""}]
    file join [file dirname [lindex $paths 0]] $head*$tail
}

proc specify::write_model {text block sources} {
    variable generator
    set lines [split [string trimright $text \n] \n]

    set modules [lsearch -all -regexp $lines {^\s*module\s}]
    set ends [lsearch -all -regexp $lines {^\s*endmodule\M}]
    if {![llength $ends]} {error "specify: the model has no endmodule"}
    if {[llength $modules] != 1 || [llength $ends] != 1 || [lindex $ends 0] < [lindex $modules 0]} {
        error "specify: the model must hold exactly one module"
    }
    set module [lindex $modules 0]
    set end [lindex $ends 0]

    # specify block
    set opens [lsearch -all -regexp $lines {^\s*specify\M}]
    set closes [lsearch -all -regexp $lines {^\s*endspecify\M}]
    if {[llength $opens] > 1 || [llength $opens] != [llength $closes]} {
        error "specify: the model must hold at most one specify block, on lines of its own"
    }
    if {[llength $opens]} {
        set first [lindex $opens 0]
        set last [lindex $closes 0]
        if {$first < $module || $last > $end || $last < $first} {error "specify: the specify block lies outside the module"}
        set lines [lreplace $lines $first $last {*}$block]
    } else {
        if {[string trim [lindex $lines $end-1]] ne ""} {set block [linsert $block 0 ""]}
        set lines [linsert $lines $end {*}$block]
    }

    # timescale
    set scales [lsearch -all -inline -regexp [lrange $lines 0 $module-1] {^\s*`timescale\M}]
    if {![llength $scales]} {
        set lines [linsert $lines $module "`timescale 1ns/1ps"]
    } elseif {![regexp {^\s*`timescale\s+1\s*ns\s*/} [lindex $scales end]]} {
        error "specify: the model's time unit must be 1ns, since the delays are written in ns"
    }

    # first line
    set said "only its specify block is generated, by $generator from $sources"
    if {[regexp {^//\s*(.*?)\s*$} [lindex $lines 0] -> sentence] && $module > 0} {
        regsub "; only its specify block is generated, by [string map {. \\.} $generator] from .*$" $sentence "" sentence
        set sentence [string trimright $sentence .]
        lset lines 0 "// $sentence; $said."
    } else {
        set lines [linsert $lines 0 "// [string toupper [string index $said 0]][string range $said 1 end]."]
    }
    return "[join $lines \n]\n"
}

# GENERATION
proc specify::generate {options} {
    set paths [dict get $options --lib]
    set slew [dict get $options --slew]
    set load [dict get $options --load]

    set text [read_model [dict get $options --model]]
    if {![regexp -line {^\s*module\s+\\?([\w$]+)} $text -> cell]} {error "specify: [dict get $options --model] has no module"}
    set header [lindex [regexp -inline {(?s)\mmodule\M.*?;} $text] 0]
    set ports [regexp -all -inline {[A-Za-z_][\w$]*} [regsub {^module\s+\S+} $header ""]]

    set libraries {}
    foreach path $paths {
        set library [liberty::read $path]
        check_units $library
        if {![llength [liberty::children $library cell $cell]]} {error "specify: $path has no cell $cell"}
        lappend libraries $library
    }

    set block [list "    specify"]
    set order [expr {[llength $paths] == 3 ? "min:typ:max from" : "from"}]
    lappend block "        // $order [join $paths {, }] at $slew ns slew into $load pF"
    foreach arc [arcs $libraries $cell $ports] {
        lassign $arc pin related
        set delays {}
        foreach kind {cell_rise cell_fall} {
            lappend delays [join [lmap library $libraries {delay $library $cell $pin $related $kind $slew $load}] :]
        }
        lappend block "        ($related => $pin) = ([join $delays {, }]);"
    }
    lappend block "    endspecify"

    write_model $text $block [sources $paths]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {specify::options $argv} options]} {
        puts stderr $options
        exit 2
    }
    if {[catch {specify::generate $options} text]} {
        puts stderr $text
        exit 1
    }
    set out [dict get $options --out]
    file mkdir [file dirname $out]
    set channel [open $out.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.tmp $out
}
