source [file join [file dirname [info script]] lib isr.tcl]

# PARAMETERS
set up_count [expr {[info exists ::env(ISR_UP)] ? $::env(ISR_UP) : 4}]
set down_count [expr {[info exists ::env(ISR_DOWN)] ? $::env(ISR_DOWN) : 3}]
set out_dir [expr {[info exists ::env(ISR_BUILD)] ? $::env(ISR_BUILD) : "build"}]
isr::count ISR_UP $up_count 2 4
isr::count ISR_DOWN $down_count 2 4

# diode core 14.32 x 37.05 um; its Metal2 pins stick out 2.3 um left and 1.19 um right
set core_width 14.32
set core_height 37.05
set gap 0.7
set ring_width 1.3
set ring_reach [expr {$gap + $ring_width}]
set row_limit 4

# The 2.43 um edge margin keeps every front-end shape NW.b1 (1.8 um) clear of
# the NWell bar that a kit neighbour pushes 0.62 um into the slice. The ptap1
# rings stand 0.62 um apart. The ntap1 rings touch, because the kit deck grows
# an nBuLay under each NWell ring and two of them 0.62 um apart break NBL.b;
# four of them 1.5 um apart do not fit in the slice.
set ring_space 0.62
set edge 2.43
set ring_outer [expr {$core_width + 2 * $ring_reach}]
set up_pitch [expr {$ring_outer + $ring_space}]
set down_pitch $ring_outer

# Metal1 and Metal2 keep the wide-line space (M1.f, Mn.f) from the rings and
# from the diodes' rail bars; a pin ends that far inside the side edges.
set wide_space 0.6
set margin 0.5
set pin_margin 0.6
set vdd33_height 18.0
set trunk_width 20.0
set trunk_gap 1.6
set iovss_height 12.0
set cross_width 1.2

# SLICE FEEDS
# The cell stands 3.5 um above the slice's pad pin. Its pins are where the
# slice feeds it, in slice coordinates: the pad riser's vias in the free row
# over the trunk, the vdd33 track's vias in the free row under the vdd band,
# and Via2 up into the iovss band. The pad riser spans the pad pin's x range.
set slice_y 3.5
set pad_feed {5.0 75.0 60.0 66.0}
set vdd33_feed {134.0 140.0}
set iovss_feed {7.0 32.5}

# ROWS
# Drawn with vdd33 at the bottom and turned over at the end, so that iovss
# faces the pad and vdd33 the slice's inner edge. The up diodes stand on the
# vdd33 bus and the down diodes on the pad trunk, which runs between the two
# rows clear of both rows' rings.
set slots [expr {max($up_count, $down_count)}]
set width [expr {2 * $edge + $slots * $ring_outer + ($slots - 1) * $ring_space}]

# the down row is centred under the wider up row
proc up_x {slot} {
    expr {$::edge + $::ring_reach + $slot * $::up_pitch}
}

proc down_x {slot} {
    expr {$::edge + $::ring_reach + ($::slots - 1) * $::ring_space / 2.0 + $slot * $::down_pitch}
}

set vdd33_bottom $margin
set vdd33_top [expr {$vdd33_bottom + $vdd33_height}]
set up_y [expr {$vdd33_top + $wide_space + $ring_reach}]
set up_ring_top [expr {$up_y + $core_height + $ring_reach}]
set trunk_bottom [expr {$up_ring_top + $trunk_gap}]
set trunk_top [expr {$trunk_bottom + $trunk_width}]
set down_ring_bottom [expr {$trunk_top + $trunk_gap}]
set down_y [expr {$down_ring_bottom + $ring_reach}]
set iovss_bottom [expr {$down_y + $core_height + $ring_reach + $wide_space}]
set iovss_top [expr {$iovss_bottom + $iovss_height}]
set height [expr {$iovss_top + $margin}]
set left $pin_margin
set right [expr {$width - $pin_margin}]

isr::read_kit_primitives
load isr_esd_dual

# DIODES AND RINGS
# diodevdd_4kv sits in a ptap1 ring on iovss and diodevss_4kv in an ntap1 ring
# on vdd33, so that each ring collects what the diode injects and joins the
# diode's own outer guard, which is on the same net. The kit's LVS deck takes a
# diodevdd inside an NWell hole for an isolated diode, so it cannot have an
# NWell ring around it.
set placements {}
for {set slot 0} {$slot < $up_count} {incr slot} {lappend placements diodevdd_4kv $slot $up_y}
for {set slot 0} {$slot < $down_count} {incr slot} {lappend placements diodevss_4kv $slot $down_y}

set index 0
set taps {}
foreach {device slot y} $placements {
    incr index
    if {$device eq "diodevdd_4kv"} {
        set x [up_x $slot]
        set pitch $up_pitch
    } else {
        set x [down_x $slot]
        set pitch $down_pitch
    }
    isr::place $device D$index $x $y
    set rx0 [expr {$x - $ring_reach}]
    set rx1 [expr {$x + $core_width + $ring_reach}]
    set ry0 [expr {$y - $ring_reach}]
    set ry1 [expr {$y + $core_height + $ring_reach}]
    if {$device eq "diodevdd_4kv"} {
        isr::tap_ring ptap $rx0 $ry0 $rx1 $ry1 $ring_width
        lappend taps sub! [expr {$rx0 + $ring_width / 2.0}] [expr {$y + $core_height / 2.0}]
    } else {
        isr::tap_ring ntap $rx0 $ry0 $rx1 $ry1 $ring_width
        lappend taps well [expr {$rx0 + $ring_width / 2.0}] [expr {$y + $core_height / 2.0}]
    }

    # the diode's outer guard joins the ring's contact strip in Metal1
    isr::ring metal1 [expr {$x - 1.65}] [expr {$y - 1.65}] \
        [expr {$x + $core_width + 1.65}] [expr {$y + $core_height + 1.65}] 1.85

    # rings of one row share their net, so Metal1 bridges each gap
    if {$slot > 0} {
        isr::rect metal1 [expr {$x - $pitch + $core_width + 1.05}] [expr {$y + 1.0}] \
            [expr {$x - 1.05}] [expr {$y + $core_height - 1.0}]
    }
}

# PAD
# The trunk is Metal2 alone, and each diode's PAD pin reaches it with a
# Metal2 strap that widens only past the ends of the rail combs.
isr::rect metal2 $left $trunk_bottom $right $trunk_top
for {set slot 0} {$slot < $up_count} {incr slot} {
    set x [up_x $slot]
    isr::rect metal2 [expr {$x - 3.195}] [expr {$up_y + 28.5}] [expr {$x + 1.7}] [expr {$up_y + 33.315 + $wide_space}]
    isr::rect metal2 [expr {$x - 3.195}] [expr {$up_y + 33.315 + $wide_space}] [expr {$x + 5.805}] [expr {$trunk_bottom + 0.5}]
}
for {set slot 0} {$slot < $down_count} {incr slot} {
    set x [down_x $slot]
    isr::rect metal2 [expr {$x - 2.62}] [expr {$down_y + 3.72 - $wide_space}] [expr {$x + 1.7}] [expr {$down_y + 8.2}]
    isr::rect metal2 [expr {$x - 3.195}] [expr {$trunk_top - 0.5}] [expr {$x + 5.805}] [expr {$down_y + 3.72 - $wide_space}]
}

# VDD33
# Metal1 and Metal2 run across the cell, so that the track's vias can land
# anywhere along it. Metal2 reaches up into the bottom rail bar of each up
# diode.
isr::via1 $left $vdd33_bottom $right $vdd33_top
for {set slot 0} {$slot < $slots} {incr slot} {
    set x [up_x $slot]
    set x0 [expr {$x + 4.0}]
    set x1 [expr {$slot == $slots - 1 ? $right : $x + 15.145}]
    isr::rect metal2 $x0 $vdd33_top $x1 [expr {$up_y + 6.315}]
}

# RING CROSSINGS
# The up row's rings reach iovss through the rail of the first down diode,
# and the down row's rings reach vdd33 through the rail of the first up diode.
# Each crosses under the trunk in Metal1 and carries only the guards' current.
set x [up_x 0]
set vdd33_x [expr {$x + 8.0}]
set via_bottom [expr {$up_ring_top + 0.35}]
set via_top [expr {$trunk_bottom - 0.35}]
isr::rect metal2 $vdd33_x [expr {$up_y + 30.715}] [expr {$x + 15.505}] [expr {$up_y + 33.315}]
isr::rect metal2 $vdd33_x [expr {$up_y + 30.715}] [expr {$vdd33_x + $cross_width}] $via_top
isr::via1 $vdd33_x $via_bottom [expr {$vdd33_x + $cross_width}] $via_top
isr::rect metal1 $vdd33_x $via_bottom [expr {$vdd33_x + $cross_width}] [expr {$down_ring_bottom + 1.0}]

set iovss_x [expr {[down_x 0] + 12.0}]
set via_bottom [expr {$trunk_top + 0.35}]
set via_top [expr {$down_ring_bottom - 0.35}]
isr::rect metal1 $iovss_x [expr {$up_ring_top - 1.0}] [expr {$iovss_x + $cross_width}] $via_top
isr::via1 $iovss_x $via_bottom [expr {$iovss_x + $cross_width}] $via_top
isr::rect metal2 $iovss_x $via_bottom [expr {$iovss_x + $cross_width}] [expr {$down_y + 6.33}]

# IOVSS
# Metal2 comes down into the down diodes' top rail bars.
isr::rect metal1 $left $iovss_bottom $right $iovss_top
isr::via1 $left $iovss_bottom $right $iovss_top
isr::rect metal2 $left [expr {$down_y + 33.33}] $right $iovss_top
for {set slot 0} {$slot < $down_count} {incr slot} {
    set x [down_x $slot]
    isr::rect metal2 [expr {$x + 1.96}] [expr {$down_y + 30.72}] [expr {$x + 15.46}] [expr {$down_y + 33.33}]
}

# TURN OVER
box 0 0 [isr::um $width] [isr::um $height]
select area
upsidedown
select clear
set turned {}
foreach {text x y} $taps {lappend turned $text $x [expr {$height - $y}]}
set taps $turned

# PINS
# Each pin is the part of its bus that the slice's vias reach.
proc feed {name layer x0 x1 y0 y1 bus_y0 bus_y1 index use} {
    set y0 [expr {max($y0 - $::slice_y, $bus_y0)}]
    set y1 [expr {min($y1 - $::slice_y, $bus_y1)}]
    set x0 [expr {max($x0, $::left)}]
    set x1 [expr {min($x1, $::right)}]
    if {$y1 - $y0 < 1.0 || $x1 - $x0 < 1.0} {error "the slice's $name feed misses the $name bus"}
    isr::pin $name metal2 $x0 $y0 $x1 $y1 $index $use
}
lassign $pad_feed px0 px1 py0 py1
feed pad metal2 $px0 $px1 $py0 $py1 [expr {$height - $trunk_top}] [expr {$height - $trunk_bottom}] 1 signal
feed vdd33 metal2 $left $right {*}$vdd33_feed [expr {$height - $vdd33_top}] [expr {$height - $vdd33_bottom}] 2 power
feed iovss metal2 $left $right {*}$iovss_feed [expr {$height - $iovss_top}] [expr {$height - $iovss_bottom}] 3 ground

box 0 0 [isr::um $width] [isr::um $height]
property FIXED_BBOX [box values]
property LEFclass BLOCK

# OUTPUT
isr::write_views isr_esd_dual $out_dir $taps
puts "isr_esd_dual $up_count up, $down_count down, [format %.3f $width] x [format %.3f $height] um"
quit -noprompt
