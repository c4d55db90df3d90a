namespace eval channel {
    variable bus 1.0
    variable gate_bus 0.8
    variable tab 0.8
    variable riser_width 0.8
    variable track_width 0.8
    # net -> y of its track, set by the cell
    variable track_y {}
    # {layer net x0 y0 x1 y1} of every riser drawn
    variable risers {}
}

# DEVICES
# A row of the clamps' FET generator with a source bus below it, a drain bus
# above its gate bus and a gate tab on the left, all on Metal1 and Metal2.
# The buses run at least far enough that the source and drain risers stand
# apart. Returns the device's extent and the boxes that the risers start
# from.
proc channel::device {kind x0 base nf w l} {
    variable bus
    variable gate_bus
    variable tab
    variable riser_width
    set ya [expr {$base + $bus + 0.3}]
    set yt [expr {$ya + $w}]
    set g0 [expr {$yt + 0.14}]
    set g1 [expr {$g0 + $gate_bus}]
    set d0 [expr {$g1 + 0.4}]
    set d1 [expr {$d0 + $bus}]
    lassign [clamp::fet_row $kind $x0 $ya $nf $w $l 0 $gate_bus [expr {$base + $bus - 0.5}] [expr {$d0 + 0.5}]] x0 x1
    set reach [expr {max($x1, $x0 + 2 * $riser_width + 0.6)}]
    foreach {y0 y1} [list $base [expr {$base + $bus}] $d0 $d1] {
        isr::rect metal1 $x0 $y0 $reach $y1
        isr::rect metal2 $x0 $y0 $reach $y1
    }
    set tx0 [expr {$x0 - 1.0 - $tab}]
    isr::rect metal1 $tx0 $g0 $x0 $g1
    clamp::stack metal1 metal3 $tx0 $g0 [expr {$tx0 + $tab}] $g1
    set s0 [expr {$x0 + 0.1}]
    set r1 [expr {$reach - 0.1}]
    clamp::via via2 $s0 $base [expr {$s0 + $riser_width}] [expr {$base + $bus}] 0.1
    clamp::via via2 [expr {$r1 - $riser_width}] $d0 $r1 $d1 0.1
    return [dict create x0 $x0 x1 $reach top $d1 \
        gate [list $tx0 $g0 [expr {$tx0 + $tab}] $g1] \
        source [list $s0 $base [expr {$s0 + $riser_width}] [expr {$base + $bus}]] \
        drain [list [expr {$r1 - $riser_width}] $d0 $r1 $d1]]
}

# Width of a device's Activ, and of the buses that it needs.
proc channel::width_of {nf l} {
    expr {2 * $clamp::sd_outer + $nf * $l + ($nf - 1) * $clamp::sd_inner}
}

proc channel::reach_of {nf l} {
    variable riser_width
    expr {max([width_of $nf $l], 2 * $riser_width + 0.6)}
}

# Height from a device's base to the top of its drain bus.
proc channel::height_of {w} {
    variable bus
    variable gate_bus
    expr {2 * $bus + 0.3 + $w + 0.14 + $gate_bus + 0.4}
}

# RISERS
# A riser from a terminal's box to its net's track. On Metal3 it joins the
# Metal4 track through a Via3. On Metal5 a stack lifts the terminal to it
# first and a Via4 drops it onto the track, so that the risers of a row
# below the channel can cross those of a row above it.
proc channel::riser {net box {layer metal3}} {
    variable track_y
    variable track_width
    variable risers
    if {![dict exists $track_y $net]} {error "channel: no track for net $net"}
    lassign $box x0 y0 x1 y1
    set ty [dict get $track_y $net]
    set r0 [expr {min($y0, $ty)}]
    set r1 [expr {max($y1, $ty + $track_width)}]
    switch -- $layer {
        metal3 {
            isr::rect metal3 $x0 $r0 $x1 $r1
            clamp::via via3 $x0 $ty $x1 [expr {$ty + $track_width}] 0.1
        }
        metal5 {
            clamp::stack metal3 metal5 $x0 $y0 $x1 $y1
            isr::rect metal5 $x0 $r0 $x1 $r1
            clamp::via via4 $x0 $ty $x1 [expr {$ty + $track_width}] 0.1
        }
        default {error "channel: no riser on $layer"}
    }
    lappend risers [list $layer $net $x0 $r0 $x1 $r1]
}

# CLEARANCE
# Risers of different nets on one layer must stay apart.
proc channel::check_risers {cell {space 0.3}} {
    variable risers
    foreach a $risers {
        foreach b $risers {
            lassign $a layer_a net_a ax0 ay0 ax1 ay1
            lassign $b layer_b net_b bx0 by0 bx1 by1
            if {$layer_a ne $layer_b || $net_a eq $net_b} continue
            if {$ax0 < $bx1 + $space && $bx0 < $ax1 + $space && $ay0 < $by1 + $space && $by0 < $ay1 + $space} {
                error "$cell: the $net_a and $net_b risers meet on $layer_a near x [format %.2f $ax0] um"
            }
        }
    }
}
