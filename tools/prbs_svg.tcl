#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches rx.tcl]

namespace eval prbs_svg {
    variable usage "usage: prbs_svg.tcl --run DIR --corner CORNER --rate GBPS --out FILE"
    variable conditions {vic_low vic_high} ;# top panel first
    variable window {30 40 2} ;# ns of the run, and the tick step
    # The two axes share their grid lines, and out's range starts below 0 V
    # so that the input's zero and out's vdd/2 at 1.2 V fall on the middle one.
    variable axes {
        input {low -150 high 150 scale 1e3 ticks {-100 -50 0 50 100} format %g units mV
            name {v(inp) - v(inn)} stroke #1f5fa8}
        out {low -0.3 high 1.5 scale 1 ticks {0 0.3 0.6 0.9 1.2} format %.1f units V
            name out stroke #c0392b}
    }

    # PIXELS
    variable width 620
    variable panel_height 220
    variable left 70
    variable right 570
    variable top 30 ;# of the plot, within its panel
    variable bottom 180
}

# OPTIONS
proc prbs_svg::options {argv} {
    set keys {--run --corner --rate --out}
    if {[llength $argv] % 2} {usage}
    set options [dict create]
    foreach {flag value} $argv {
        if {$flag ni $keys} {usage}
        dict set options $flag $value
    }
    foreach key $keys {
        if {![dict exists $options $key]} {usage}
    }
    if {![regexp {^\w+$} [dict get $options --corner]]} {
        error "prbs_svg: not a corner name: '[dict get $options --corner]'"
    }
    if {[dict get $options --rate] ni $rx::rates} {
        error "prbs_svg: the rx bench runs no PRBS case at '[dict get $options --rate]' Gb/s, only at\
            [join $rx::rates {, }]"
    }
    return $options
}

proc prbs_svg::usage {} {
    variable usage
    puts stderr $usage
    exit 2
}

# RUNG
# Only a run that simulated and passed its check names its rung.
proc prbs_svg::rung {log condition rate} {
    if {[catch {open $log} channel]} {error "prbs_svg: cannot read $log"}
    set text [read $channel]
    close $channel
    set run "run $condition $rate Gb/s"
    set found {}
    foreach line [split $text \n] {
        if {[string first "$run: " $line] == 0} {
            lappend found [string trimright [string range $line [string length "$run: "] end]]
        }
    }
    if {![llength $found]} {error "prbs_svg: $log has no line for $run"}
    if {[llength $found] > 1} {error "prbs_svg: $log has [llength $found] lines for $run, not one"}
    if {![regexp {^0 errors, locked, 0 bit mismatches, ([\w.-]+)$} [lindex $found 0] -> rung]} {
        error "prbs_svg: $log: $run did not pass: [lindex $found 0]"
    }
    return $rung
}

# WAVEFORM
# rx::waveform reads a line of the wrong width as unreadable, so the first
# line is counted here to name the fault.
proc prbs_svg::read_wave {path} {
    if {[catch {open $path} channel]} {error "prbs_svg: cannot read the waveform $path"}
    set words {}
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words]} break
    }
    close $channel
    if {[llength $words] && [llength $words] != 3} {
        error "prbs_svg: $path has [llength $words] columns, not 3 (time, v(out), v(inp) - v(inn))"
    }
    if {[catch {rx::waveform $path 3} table]} {error "prbs_svg: $table"}
    return $table
}

# The part of one trace in the window, in ns and axis units, with the ends
# interpolated. Every sample that takes part must lie on the axis.
proc prbs_svg::trace {path times values axis} {
    variable window
    variable axes
    lassign $window start stop
    set from [expr {$start / 1e9}]
    set to [expr {$stop / 1e9}]
    set count [llength $times]
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "prbs_svg: $path covers [format %.3f [expr {[lindex $times 0] * 1e9}]] to\
            [format %.3f [expr {[lindex $times end] * 1e9}]] ns, not the window of $start to $stop ns"
    }

    # samples either side of the window
    set first 0
    while {$first + 1 < $count && [lindex $times $first+1] <= $from} {incr first}
    set last $first
    while {$last + 1 < $count && [lindex $times $last] <= $to} {incr last}
    set times [lrange $times $first $last]

    dict with axes $axis {}
    set scaled {}
    foreach time $times value [lrange $values $first $last] {
        set value [expr {$value * $scale}]
        if {$value < $low || $value > $high} {
            error "prbs_svg: $path: $name is [format %.4g $value] $units at [format %.3f [expr {$time * 1e9}]] ns,\
                outside the plot's $low to $high $units"
        }
        lappend scaled $value
    }

    set points [list $start [rx::value_at $times $scaled $from]]
    foreach time [lrange $times 1 end] value [lrange $scaled 1 end] {
        if {$time >= $to} break
        lappend points [expr {$time * 1e9}] $value
    }
    lappend points $stop [rx::value_at $times $scaled $to]
    return $points
}

# PIXELS
proc prbs_svg::x_of {time} {
    variable window
    variable left
    variable right
    lassign $window start stop
    expr {$left + ($time - $start) * ($right - $left) / double($stop - $start)}
}

proc prbs_svg::y_of {panel axis value} {
    variable axes
    variable panel_height
    variable top
    variable bottom
    set low [dict get $axes $axis low]
    set high [dict get $axes $axis high]
    expr {$panel * $panel_height + $bottom - ($value - $low) * ($bottom - $top) / double($high - $low)}
}

# Tenths of a pixel, with no "-0.0".
proc prbs_svg::px {value} {
    format %.1f [expr {round($value * 10) / 10.0}]
}

# Keeps the first and last points and every point more than half a pixel
# in y from the last one kept. The point before each kept one is kept too,
# so that a step keeps both its corners.
proc prbs_svg::decimate {points} {
    set kept [lrange $points 0 1]
    set reference [lindex $points 1]
    set skipped {}
    set count [expr {[llength $points] / 2}]
    for {set i 1} {$i < $count} {incr i} {
        set x [lindex $points [expr {2 * $i}]]
        set y [lindex $points [expr {2 * $i + 1}]]
        if {abs($y - $reference) > 0.5} {
            lappend kept {*}$skipped $x $y
            set reference $y
            set skipped {}
        } elseif {$i == $count - 1} {
            lappend kept $x $y
        } else {
            set skipped [list $x $y]
        }
    }
    return $kept
}

# DRAWING
proc prbs_svg::polyline {points stroke} {
    set words {}
    foreach {x y} $points {
        set word "[px $x],[px $y]"
        if {$word ne [lindex $words end]} {lappend words $word}
    }
    return "<polyline fill=\"none\" stroke=\"$stroke\" stroke-width=\"1.2\" points=\"[join $words]\"/>"
}

proc prbs_svg::line {x1 y1 x2 y2 stroke} {
    return "<line x1=\"[px $x1]\" y1=\"[px $y1]\" x2=\"[px $x2]\" y2=\"[px $y2]\" stroke=\"$stroke\"/>"
}

proc prbs_svg::text {x y anchor content {extra ""}} {
    return "<text x=\"[px $x]\" y=\"[px $y]\" text-anchor=\"$anchor\"$extra>$content</text>"
}

# One panel: title, grid, frame, ticks, labels and the two traces.
proc prbs_svg::panel {panel title traces} {
    variable window
    variable axes
    variable width
    variable panel_height
    variable left
    variable right
    variable top
    variable bottom
    set offset [expr {$panel * $panel_height}]
    set upper [expr {$offset + $top}]
    set lower [expr {$offset + $bottom}]
    set lines [list "<g>" [text [expr {$width / 2.0}] [expr {$offset + 20}] middle $title { font-size="13"}]]

    # grid
    lassign $window start stop step
    for {set time $start} {$time <= $stop} {incr time $step} {
        set x [x_of $time]
        if {$time > $start && $time < $stop} {lappend lines [line $x $upper $x $lower #dddddd]}
        lappend lines [line $x $lower $x [expr {$lower + 4}] #000000] \
            [text $x [expr {$lower + 16}] middle $time]
    }
    foreach tick [dict get $axes input ticks] {
        set y [y_of $panel input $tick]
        lappend lines [line $left $y $right $y #dddddd]
    }

    # frame
    lappend lines [line $left $upper $right $upper #000000] [line $left $lower $right $lower #000000] \
        [line $left $upper $left $lower #000000] [line $right $upper $right $lower #000000]

    # axes
    foreach axis {input out} edge [list $left $right] sign {-1 1} anchor {end start} label_x {24 606} {
        dict with axes $axis {}
        foreach tick $ticks {
            set y [y_of $panel $axis $tick]
            lappend lines [line $edge $y [expr {$edge + 4 * $sign}] $y #000000] \
                [text [expr {$edge + 7 * $sign}] [expr {$y + 4}] $anchor [format $format $tick] " fill=\"$stroke\""]
        }
        set middle [expr {($upper + $lower) / 2.0}]
        lappend lines [text $label_x $middle middle "$name ($units)" \
            " fill=\"$stroke\" transform=\"rotate(-90 $label_x [px $middle])\""]
    }
    lappend lines [text [expr {($left + $right) / 2.0}] [expr {$lower + 32}] middle "time (ns)"]

    # traces
    foreach axis {input out} {
        set points {}
        foreach {time value} [dict get $traces $axis] {
            lappend points [x_of $time] [y_of $panel $axis $value]
        }
        lappend lines [polyline [decimate $points] [dict get $axes $axis stroke]]
    }
    lappend lines "</g>"
    return $lines
}

proc prbs_svg::title {condition corner rate} {
    set facts [dict get $rx::conditions $condition]
    return "PRBS-7, [format %g [expr {[dict get $facts vid] * 1e3}]] mV at [dict get $facts vcm] V\
        common mode, $corner, $rate Gb/s"
}

# The whole file, from the run's folder of the corner.
proc prbs_svg::svg {folder corner rate} {
    variable conditions
    variable width
    variable panel_height
    set height [expr {[llength $conditions] * $panel_height}]
    set lines [list "<!-- Generated by tools/prbs_svg.tcl from the rx bench's waveforms. -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" version=\"1.1\" width=\"$width\" height=\"$height\"\
            viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"11\">" \
        "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"#ffffff\"/>"]
    set panel 0
    foreach condition $conditions {
        set rung [rung [file join $folder command.log] $condition $rate]
        set path [file join $folder prbs_${condition}_$rate wave.$rung.txt]
        lassign [read_wave $path] times outs diffs
        set traces [dict create input [trace $path $times $diffs input] out [trace $path $times $outs out]]
        lappend lines {*}[panel $panel [title $condition $corner $rate] $traces]
        incr panel
    }
    lappend lines "</svg>"
    return [join $lines \n]\n
}

# Written beside the target and renamed, so a failed run leaves no file.
proc prbs_svg::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    fconfigure $channel -translation lf -encoding ascii
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

proc prbs_svg::main {argv} {
    set options [options $argv]
    set corner [dict get $options --corner]
    set rate [dict get $options --rate]
    set folder [file join [dict get $options --run] spec rx $corner]
    write [dict get $options --out] [svg $folder $corner $rate]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {prbs_svg::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
