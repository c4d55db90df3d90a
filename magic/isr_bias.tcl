source [file join [file dirname [info script]] lib isr.tcl]
source [file join [file dirname [info script]] lib clamp.tcl]
source [file join [file dirname [info script]] lib channel.tcl]

# PARAMETERS
# Each device: name, kind, fingers, finger width, length and its nets as
# drain gate source. The schematic holds the same sizes.
set out_dir [expr {[info exists ::env(ISR_BUILD)] ? $::env(ISR_BUILD) : "build"}]
set cell isr_bias
set nmos {
    M1 hvn 2 2.0 1.0 {n1 n1 iovss}
    M2 hvn 8 2.0 1.0 {n2 n1 ns}
    M7 hvn 2 2.0 1.0 {s n1 iovss}
    M8 hvn 2 2.0 1.0 {n2 s n1}
}
set pmos {
    M3 hvp 2 4.0 2.0 {n2 n2 vdd33}
    M4 hvp 2 4.0 2.0 {n1 n2 vdd33}
    M5 hvp 2 4.0 2.0 {ibias n2 vdd33}
    M6 hvp 2 0.5 20.0 {s iovss vdd33}
}
set resistor_w 1.0
set resistor_l 25.5
# tracks from the bottom of the channel up
set tracks {iovss ns n1 s n2 ibias vdd33}

set margin 0.5
set ring_width 1.3
set inner_gap 1.2
set track_pitch 1.6
foreach name {bus gate_bus tab track_width riser_width} {set $name [set channel::$name]}

# COLUMNS
# x: edge, ptap1 ring, gap, resistor, gap, ntap1 ring, PMOS row, ring, gap,
# ptap1 ring, edge. The NMOS row stands under the long start-up PMOS, whose
# risers are only at its ends.
set ring_x0 $margin
set resistor_x [expr {$ring_x0 + $ring_width + 1.5}]
set well_x0 [expr {$resistor_x + $resistor_w + 3.0}]
set p_x [expr {$well_x0 + $ring_width + $inner_gap + 1.0 + $tab}]
set p_starts {}
foreach {name kind nf w l nets} $pmos {
    lappend p_starts $p_x
    set p_x [expr {$p_x + [channel::width_of $nf $l] + 1.0 + 1.0 + $tab}]
}
set p_x1 [expr {$p_x - 1.0 - 1.0 - $tab}]
set well_x1 [expr {$p_x1 + $inner_gap + $ring_width}]
set ring_x1 [expr {$well_x1 + 1.5 + $ring_width}]
set width [expr {$ring_x1 + $margin}]

set n_width 0
set n_finger 0
foreach {name kind nf w l nets} $nmos {
    set n_width [expr {$n_width + [channel::width_of $nf $l] + 1.0 + 1.0 + $tab}]
    set n_finger [expr {max($n_finger, $w)}]
}
set long_x0 [lindex $p_starts end]
set n_x [expr {$long_x0 + 1.5 + 1.0 + $tab}]
if {$n_x + $n_width > $p_x1 - 1.5} {
    error "$cell: the NMOS row is wider than the start-up PMOS above it"
}

# ROWS
# y: edge, ptap1 ring, gap, NMOS row, channel, ntap1 ring, PMOS row, ring,
# gap, ptap1 ring, edge
set ring_y0 $margin
set n_base [expr {$ring_y0 + $ring_width + $inner_gap}]
set n_top [expr {$n_base + 2 * $bus + 0.3 + $n_finger + 0.14 + $gate_bus + 0.4}]
set channel::track_y [dict create]
set y [expr {$n_top + 1.0}]
foreach net $tracks {
    dict set channel::track_y $net $y
    set y [expr {$y + $track_pitch}]
}
set channel_top [expr {$y - $track_pitch + $track_width}]
set well_y0 [expr {$channel_top + 1.0}]
set p_base [expr {$well_y0 + $ring_width + $inner_gap}]

load $cell

set terminals {}
foreach {name kind nf w l nets} $nmos {
    set facts [channel::device $kind $n_x $n_base $nf $w $l]
    lappend terminals $nets $facts
    set n_x [expr {[dict get $facts x1] + 1.0 + 1.0 + $tab}]
}
set p_top 0
foreach {name kind nf w l nets} $pmos start $p_starts {
    set facts [channel::device $kind $start $p_base $nf $w $l]
    lappend terminals $nets $facts
    set p_top [expr {max($p_top, [dict get $facts top])}]
}
set well_y1 [expr {$p_top + $inner_gap + $ring_width}]

foreach {nets facts} $terminals {
    foreach net $nets terminal {drain gate source} {
        channel::riser $net [dict get $facts $terminal]
    }
}

# RESISTOR
# The rppd stands in its own column over the cell's height, its upper head
# on ns and its lower head strapped on Metal1 to the ptap1 ring, which is
# iovss.
set r_y0 [expr {$ring_y0 + $ring_width + 2.0}]
lassign [isr::rppd_bare R1 $resistor_x $r_y0 $resistor_w $resistor_l] r_bottom r_top
isr::rect metal1 $resistor_x [expr {$ring_y0 + 0.3}] [expr {$resistor_x + $resistor_w}] [expr {$r_bottom + 0.3}]
set head [list $resistor_x [expr {$r_top - 0.8}] [expr {$resistor_x + $resistor_w}] $r_top]
clamp::stack metal1 metal3 {*}$head
channel::riser ns $head

# TAP RINGS
set ring_y1 [expr {max($well_y1, $r_top) + 1.5 + $ring_width}]
set height [expr {$ring_y1 + $margin}]
isr::tap_ring ntap $well_x0 $well_y0 $well_x1 $well_y1 $ring_width
isr::rect nwell $well_x0 $well_y0 $well_x1 $well_y1
set taps [list well [expr {$well_x0 + $ring_width / 2.0}] [expr {($well_y0 + $well_y1) / 2.0}]]
isr::tap_ring ptap $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_width
lappend taps sub! [expr {$ring_x0 + $ring_width / 2.0}] [expr {($ring_y0 + $ring_y1) / 2.0}]

# the ntap1 ring's lower side down to vdd33, right of the start-up PMOS
set tie_x [expr {$well_x1 - 0.55 - $riser_width}]
set tie_y0 [expr {$well_y0 + 0.35}]
clamp::stack metal1 metal3 $tie_x $tie_y0 [expr {$tie_x + $riser_width}] [expr {$well_y0 + $ring_width - 0.35}]
channel::riser vdd33 [list $tie_x $tie_y0 [expr {$tie_x + $riser_width}] [expr {$well_y0 + $ring_width - 0.35}]]

# TRACKS
# Metal4 across the channel; iovss reaches over the ptap1 ring's left side,
# where a stack joins the two.
set track_x1 [expr {$well_x1 - $ring_width}]
dict for {net ty} $channel::track_y {
    set tx0 [expr {$net eq "iovss" ? $ring_x0 : $resistor_x - 0.3}]
    isr::rect metal4 $tx0 $ty $track_x1 [expr {$ty + $track_width}]
}
set iy [dict get $channel::track_y iovss]
clamp::stack metal1 metal4 [expr {$ring_x0 + 0.2}] $iy [expr {$ring_x0 + $ring_width - 0.2}] [expr {$iy + $track_width}]

channel::check_risers $cell

# PINS
set pin_x [expr {$track_x1 - 3.0}]
foreach net {ibias vdd33 iovss} index {1 2 3} use {signal power ground} {
    set ty [dict get $channel::track_y $net]
    isr::pin $net metal4 $pin_x $ty [expr {$pin_x + 2.0}] [expr {$ty + $track_width}] $index $use
}

box 0 0 [isr::um $width] [isr::um $height]
property FIXED_BBOX [box values]
property LEFclass BLOCK

# OUTPUT
isr::write_views $cell $out_dir $taps
puts "$cell [format %.3f $width] x [format %.3f $height] um, rppd w $resistor_w l $resistor_l um, heads at [format %.3f $r_bottom] and [format %.3f $r_top] um"
quit -noprompt
