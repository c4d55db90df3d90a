source [file join [file dirname [info script]] lib isr.tcl]

# PARAMETERS
set up_count [expr {[info exists ::env(ISR_UP)] ? $::env(ISR_UP) : 4}]
set down_count [expr {[info exists ::env(ISR_DOWN)] ? $::env(ISR_DOWN) : 3}]
set out_dir [expr {[info exists ::env(ISR_BUILD)] ? $::env(ISR_BUILD) : "build"}]
isr::count ISR_UP $up_count 2 5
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
set pad_height 4.0
set vdd33_height 18.0
set pad_bus_height 14.0
set iovss_height 12.0
set cross_width 1.2

# ROWS
# The up diodes fill the row above the vdd33 bus and spill into a row below
# it. The down diodes hang from the pad bus between the two rows, so every
# diode meets its pad bus and its rail bus with a short strap.
set upper_ups [expr {min($up_count, $row_limit)}]
set lower_ups [expr {$up_count - $upper_ups}]
set slots [expr {max($upper_ups, $down_count)}]
set width [expr {2 * $edge + $slots * $ring_outer + ($slots - 1) * $ring_space}]

# the down row is centred under the wider up row
proc up_x {slot} {
    expr {$::edge + $::ring_reach + $slot * $::up_pitch}
}

proc down_x {slot} {
    expr {$::edge + $::ring_reach + ($::slots - 1) * $::ring_space / 2.0 + $slot * $::down_pitch}
}

set pad_bottom $margin
set pad_top [expr {$pad_bottom + $pad_height}]
if {$lower_ups > 0} {
    set lower_y [expr {$pad_top + $wide_space + $ring_reach}]
    set vdd33_bottom [expr {$lower_y + $core_height + $ring_reach + $wide_space}]
} else {
    set vdd33_bottom [expr {$pad_top + $wide_space}]
}
set vdd33_top [expr {$vdd33_bottom + $vdd33_height}]
set up_y [expr {$vdd33_top + $wide_space + $ring_reach}]
set pad_bus_bottom [expr {$up_y + $core_height + $ring_reach + $wide_space}]
set pad_bus_top [expr {$pad_bus_bottom + $pad_bus_height}]
set down_y [expr {$pad_bus_top + $wide_space + $ring_reach}]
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
for {set slot 0} {$slot < $upper_ups} {incr slot} {lappend placements diodevdd_4kv $slot $up_y}
for {set slot 0} {$slot < $lower_ups} {incr slot} {lappend placements diodevdd_4kv $slot $lower_y}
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
# Each slot's pad column runs from the bottom bus over the up diodes' PAD pins
# into the pad bus, beside the left neighbour's rail pin (Mn.e). Short of each
# pin it widens under the diode's PAD comb, which the rail comb leaves free.
isr::rect metal1 $left $pad_bottom $right $pad_top
isr::via1 $left $pad_bottom $right $pad_top
set pad_plate_top $pad_top
if {$lower_ups > 0} {
    set pad_plate_top [expr {$lower_y + 3.715 - $wide_space}]
}
isr::rect metal2 $left $pad_bottom $right $pad_plate_top
set plate_bottom [expr {$up_y + 33.315 + $wide_space}]
set plate_top [expr {$down_y + 3.72 - $wide_space}]
for {set slot 0} {$slot < $slots} {incr slot} {
    set x [up_x $slot]
    isr::rect metal2 [expr {$x - 3.195}] $pad_bottom [expr {$x + 1.7}] [expr {$plate_bottom + 0.5}]
    if {$slot < $upper_ups} {
        isr::rect metal2 [expr {$x - 3.195}] [expr {$up_y + 28.0}] [expr {$x + 11.62}] [expr {$up_y + 30.475}]
    }
    if {$slot < $lower_ups} {
        isr::rect metal2 [expr {$x - 3.195}] [expr {$lower_y + 6.555}] [expr {$x + 11.62}] [expr {$lower_y + 9.0}]
    }
}
for {set slot 0} {$slot < $down_count} {incr slot} {
    set x [down_x $slot]
    isr::rect metal2 [expr {$x - 2.62}] [expr {$plate_top - 0.5}] [expr {$x + 1.7}] [expr {$down_y + 9.0}]
    isr::rect metal2 [expr {$x - 2.62}] [expr {$down_y + 6.57}] [expr {$x + 11.58}] [expr {$down_y + 9.0}]
}

# The pad bus is Metal1 across the cell and Metal2 between the ring crossings.
set crossings {}
for {set slot 0} {$slot < min($upper_ups, $down_count)} {incr slot} {
    lappend crossings [expr {[up_x $slot] + 4.0}] [expr {[down_x $slot] + 12.0}]
}
isr::rect metal1 $left $pad_bus_bottom $right $pad_bus_top
set x0 $left
foreach x [concat $crossings [expr {$right + $wide_space}]] {
    set x1 [expr {$x - $wide_space}]
    isr::rect metal2 $x0 $plate_bottom $x1 $plate_top
    isr::via1 $x0 $pad_bus_bottom $x1 $pad_bus_top
    set x0 [expr {$x + $cross_width + $wide_space}]
}

# VDD33
# Metal1 runs across the cell. Metal2 stops 0.6 um short of each pad column
# and reaches up into the bottom rail bar of the up diode above it, and down
# into the top rail bar of a lower up diode. A lower up diode's ring reaches
# iovss through the ring of the up diode above it.
isr::rect metal1 $left $vdd33_bottom $right $vdd33_top
for {set slot 0} {$slot < $slots} {incr slot} {
    set x [up_x $slot]
    set x0 [expr {$x + 2.3}]
    set x1 [expr {$slot == $slots - 1 ? $right : $x + 15.145}]
    set y0 $vdd33_bottom
    if {$slot < $lower_ups} {
        set x1 [expr {$x + 13.3}]
        set y0 [expr {$lower_y + 30.715}]
        set cross_x [expr {$x + 13.9}]
        isr::rect metal2 $cross_x [expr {$lower_y + $core_height + $gap}] \
            [expr {$cross_x + $cross_width}] [expr {$up_y - $gap}]
        isr::via1 $cross_x [expr {$lower_y + $core_height + $gap}] \
            [expr {$cross_x + $cross_width}] [expr {$lower_y + $core_height + $ring_reach}]
        isr::via1 $cross_x [expr {$up_y - $ring_reach}] [expr {$cross_x + $cross_width}] [expr {$up_y - $gap}]
    }
    isr::rect metal2 $x0 $y0 $x1 [expr {$up_y + 6.315}]
    isr::via1 $x0 $vdd33_bottom $x1 $vdd33_top
}

# RING CROSSINGS
# The up diodes' rings reach iovss through the rail of the down diode above,
# and the down diodes' rings reach vdd33 through the rail of the up diode
# below. Both cross the pad bus in Metal2 and carry only the guards' current.
for {set slot 0} {$slot < min($upper_ups, $down_count)} {incr slot} {
    set vdd33_x [expr {[up_x $slot] + 4.0}]
    set iovss_x [expr {[down_x $slot] + 12.0}]
    isr::rect metal2 $vdd33_x [expr {$up_y + 30.715}] [expr {[up_x $slot] + 15.505}] [expr {$up_y + 33.315}]
    isr::rect metal2 $vdd33_x [expr {$up_y + 30.715}] [expr {$vdd33_x + $cross_width}] [expr {$down_y - $gap}]
    isr::via1 $vdd33_x [expr {$down_y - 1.65}] [expr {$vdd33_x + $cross_width}] [expr {$down_y - $gap}]
    isr::rect metal2 $iovss_x [expr {$up_y + $core_height + $gap}] [expr {$iovss_x + $cross_width}] [expr {$down_y + 6.33}]
    isr::via1 $iovss_x [expr {$up_y + $core_height + $gap}] [expr {$iovss_x + $cross_width}] [expr {$up_y + $core_height + $ring_reach}]
}

# IOVSS
# Metal2 comes down into the down diodes' top rail bars.
isr::rect metal1 $left $iovss_bottom $right $iovss_top
isr::via1 $left $iovss_bottom $right $iovss_top
isr::rect metal2 $left [expr {$down_y + 33.33}] $right $iovss_top
for {set slot 0} {$slot < $down_count} {incr slot} {
    set x [down_x $slot]
    isr::rect metal2 [expr {$x + 1.96}] [expr {$down_y + 30.72}] [expr {$x + 15.46}] [expr {$down_y + 33.33}]
}

# PINS
isr::pin pad metal2 $left $pad_bottom $right $pad_top 1
isr::pin pad metal1 $left $pad_bus_bottom $right $pad_bus_top 1
isr::pin vdd33 metal1 $left $vdd33_bottom $right $vdd33_top 2
isr::pin iovss metal2 $left $iovss_bottom $right $iovss_top 3

box 0 0 [isr::um $width] [isr::um $height]
property FIXED_BBOX [box values]
property LEFclass BLOCK

# OUTPUT
set out_dir [file normalize $out_dir]
file mkdir [file join $out_dir gds] [file join $out_dir mag]
cd [file join $out_dir mag]
save isr_esd_dual
gds write [file join $out_dir gds isr_esd_dual.gds]
file mkdir [file join $out_dir lef]
isr::write_lef isr_esd_dual [file join $out_dir lef isr_esd_dual.lef] magic/isr_esd_dual.tcl
set channel [open [file join $out_dir gds isr_esd_dual.taps] w]
foreach {text tx ty} $taps {puts $channel [format "%s %.3f %.3f" $text $tx $ty]}
close $channel
puts "isr_esd_dual $up_count up, $down_count down, [format %.3f $width] x [format %.3f $height] um"
quit -noprompt
