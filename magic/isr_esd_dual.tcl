source [file join [file dirname [info script]] lib isr.tcl]

# PARAMETERS
set up_count [expr {[info exists ::env(ISR_UP)] ? $::env(ISR_UP) : 2}]
set down_count [expr {[info exists ::env(ISR_DOWN)] ? $::env(ISR_DOWN) : 2}]
set out_dir [expr {[info exists ::env(ISR_BUILD)] ? $::env(ISR_BUILD) : "build"}]

# diode core 14.32 x 37.05 um; its Metal2 pins stick out 2.3 um left and 1.19 um right
set core_width 14.32
set core_height 37.05
set gap 0.7
set ring_width 1.3
set ring_space 1.6
set margin 0.5
set ring_reach [expr {$gap + $ring_width}]
set pitch [expr {$core_width + 2 * $ring_reach + $ring_space}]

set pad_bus {0.5 3.0}
set y0 [expr {$margin + [lindex $pad_bus 1] + 1.0 + $ring_reach}]
set x_first [expr {$margin + 2.3}]
set ring_top [expr {$y0 + $core_height + $ring_reach}]
set iovss_bus [list [expr {$ring_top + 1.0}] [expr {$ring_top + 4.0}]]
set vdd33_bus [list [expr {$ring_top + 4.6}] [expr {$ring_top + 7.6}]]

isr::read_kit_primitives
load isr_esd_dual

# DIODES AND RINGS
# diodevdd_4kv sits in a ptap1 ring on iovss and diodevss_4kv in an ntap1 ring
# on vdd33, so that each ring collects what the diode injects and joins the
# diode's own outer guard, which is on the same net. The kit's LVS deck takes a
# diodevdd inside an NWell hole for an isolated diode, so it cannot have an
# NWell ring around it.
set devices {}
for {set i 0} {$i < $up_count} {incr i} {lappend devices diodevdd_4kv}
for {set i 0} {$i < $down_count} {incr i} {lappend devices diodevss_4kv}

set x $x_first
set index 0
set taps {}
foreach device $devices {
    incr index
    isr::place $device D$index $x $y0
    set rx0 [expr {$x - $ring_reach}]
    set rx1 [expr {$x + $core_width + $ring_reach}]
    set ry0 [expr {$y0 - $ring_reach}]
    if {$device eq "diodevdd_4kv"} {
        isr::tap_ring ptap $rx0 $ry0 $rx1 $ring_top $ring_width
        lappend taps sub! [expr {$rx0 + $ring_width / 2.0}] [expr {$y0 + $core_height / 2.0}]
        set rail_top [lindex $vdd33_bus 1]
        isr::rect metal1 $rx0 $ring_top $rx1 [lindex $iovss_bus 0]
    } else {
        isr::tap_ring ntap $rx0 $ry0 $rx1 $ring_top $ring_width
        lappend taps well [expr {$rx0 + $ring_width / 2.0}] [expr {$y0 + $core_height / 2.0}]
        set rail_top [lindex $iovss_bus 1]
        isr::via1 [expr {$x + 11.86}] [lindex $iovss_bus 0] [expr {$x + 15.505}] $rail_top
        isr::via1 [expr {$x + 2.0}] [expr {$ring_top - $ring_width}] [expr {$x + 8.0}] $ring_top
        isr::rect metal2 [expr {$x + 2.0}] [expr {$ring_top - $ring_width}] [expr {$x + 8.0}] [lindex $vdd33_bus 1]
    }

    # the diode's outer guard joins the ring in Metal1
    isr::ring metal1 [expr {$x - $gap}] [expr {$y0 - $gap}] \
        [expr {$x + $core_width + $gap}] [expr {$y0 + $core_height + $gap}] [expr {$gap + 0.2}]

    # rail pin on the right up to its bus, pad pin on the left down to the pad bus
    isr::rect metal2 [expr {$x + 11.86}] [expr {$y0 + 33.0}] [expr {$x + 15.505}] $rail_top
    isr::rect metal2 [expr {$x - 2.3}] [lindex $pad_bus 1] [expr {$x + 1.305}] [expr {$y0 + 8.0}]
    set x [expr {$x + $pitch}]
}
set x_end [expr {$x - $pitch + $core_width + $ring_reach}]
set width [expr {$x_end + $margin}]
set height [expr {[lindex $vdd33_bus 1] + $margin}]

# BUSES AND PINS
isr::pin pad metal2 $margin [lindex $pad_bus 0] [expr {$width - $margin}] [lindex $pad_bus 1] 1
isr::pin vdd33 metal2 $margin [lindex $vdd33_bus 0] [expr {$width - $margin}] [lindex $vdd33_bus 1] 2
isr::pin iovss metal1 $margin [lindex $iovss_bus 0] [expr {$width - $margin}] [lindex $iovss_bus 1] 3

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
puts "isr_esd_dual [format %.3f $width] x [format %.3f $height] um"
quit -noprompt
