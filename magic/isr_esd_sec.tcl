source [file join [file dirname [info script]] lib isr.tcl]

# PARAMETERS
# The isolation resistor's width and length in um. The defaults give about
# 500 ohm in the kit's rppd model, contacts included (doc/spec.md, section
# Secondary protection).
set riso_w [expr {[info exists ::env(ISR_RISO_W)] ? $::env(ISR_RISO_W) : 4.0}]
set riso_l [expr {[info exists ::env(ISR_RISO_L)] ? $::env(ISR_RISO_L) : 7.44}]
set out_dir [expr {[info exists ::env(ISR_BUILD)] ? $::env(ISR_BUILD) : "build"}]
foreach {name value} [list ISR_RISO_W $riso_w ISR_RISO_L $riso_l] {
    # the generator centres the body, so each half must stay on the 5 nm grid
    if {![string is double -strict $value] || $value <= 0 ||
        abs($value * 100 - round($value * 100)) > 1e-6} {
        error "$name must be a positive length on a 0.01 um grid, not '$value'"
    }
    if {$value < 0.5} {
        puts "warning: $name = $value um is under the kit's 0.5 um minimum for an rppd, and DRC will fail"
    }
}

# diode core 9.72 x 37.05 um; its Metal2 pins stick out 2.12 left and 1.26 right
set core_width 9.72
set core_height 37.05
set gap 0.7
set ring_width 1.3
set ring_space 1.6
set margin 0.5
set ring_reach [expr {$gap + $ring_width}]
set pitch [expr {$core_width + 2 * $ring_reach + $ring_space}]

set pad_bus {0.5 3.0}
set gate_bus {3.5 4.5}
set y0 [expr {$margin + [lindex $pad_bus 1] + 1.0 + $ring_reach}]
set ring_bottom [expr {$y0 - $ring_reach}]

isr::read_kit_primitives
load isr_esd_sec

# ISOLATION RESISTOR
# The rppd stands on the left, its guard ring (the generator's, p+ on iovss)
# level with the diodes' rings. Its lower end is the pad end, its upper end
# the gate end.
set psd_over 0.18
lassign [isr::rppd R1 [expr {$margin + $psd_over}] [expr {$ring_bottom + $psd_over}] $riso_w $riso_l] \
    rcx rcy guard_w guard_h
# the guard ring's centre line, 0.16 um of Metal1 on 0.3 um of Activ
set guard_x1 [expr {$margin + $psd_over + $guard_w}]
set guard_top [expr {$ring_bottom + $psd_over + $guard_h}]
# each end's via strip lies 0.055 to 0.425 um beyond the body, 0.07 um inside its sides
set strip_x0 [expr {$rcx - $riso_w / 2.0 + 0.07}]
set strip_x1 [expr {$rcx + $riso_w / 2.0 - 0.07}]
set pad_strip_top [expr {$rcy - $riso_l / 2.0 - 0.055}]
set gate_strip_bottom [expr {$rcy + $riso_l / 2.0 + 0.055}]

# the pad end down to the pad bus, as wide as its contact
isr::rect metal2 $strip_x0 [lindex $pad_bus 1] $strip_x1 $pad_strip_top

# DIODES AND RINGS
set x_first [expr {$guard_x1 + 0.15 + 1.0 + $ring_reach}]
set ring_top [expr {max($y0 + $core_height + $ring_reach, $guard_top + 0.5)}]
set iovss_bus [list [expr {$ring_top + 1.0}] [expr {$ring_top + 4.0}]]
set vdd33_bus [list [expr {$ring_top + 4.6}] [expr {$ring_top + 7.6}]]

# the gate end across to the first diode's pad pin, 1 um of Metal2
set strap_top [expr {$gate_strip_bottom + 1.0}]
isr::rect metal2 $strip_x0 $gate_strip_bottom [expr {$x_first + 1.48}] $strap_top

# the guard ring up to the iovss bus
isr::rect metal1 [expr {$margin + $psd_over - 0.08}] [expr {$guard_top - 0.08}] \
    [expr {$guard_x1 + 0.08}] [lindex $iovss_bus 0]

# diodevdd_2kv sits in a ptap1 ring on iovss and diodevss_2kv in an ntap1 ring
# on vdd33, as in isr_esd_dual (doc/design_review.rst, finding OF-1).
set x $x_first
set index 0
set taps {}
foreach device {diodevdd_2kv diodevss_2kv} {
    incr index
    isr::place $device D$index $x $y0
    set rx0 [expr {$x - $ring_reach}]
    set rx1 [expr {$x + $core_width + $ring_reach}]
    set ry0 $ring_bottom
    if {$device eq "diodevdd_2kv"} {
        isr::tap_ring ptap $rx0 $ry0 $rx1 $ring_top $ring_width
        lappend taps sub! [expr {$rx0 + $ring_width / 2.0}] [expr {$y0 + $core_height / 2.0}]
        set rail_top [lindex $vdd33_bus 1]
        set rail {7.34 10.94}
        set pin {-2.12 1.48}
        isr::rect metal1 $rx0 $ring_top $rx1 [lindex $iovss_bus 0]
    } else {
        isr::tap_ring ntap $rx0 $ry0 $rx1 $ring_top $ring_width
        lappend taps well [expr {$rx0 + $ring_width / 2.0}] [expr {$y0 + $core_height / 2.0}]
        set rail_top [lindex $iovss_bus 1]
        set rail {7.38 10.98}
        set pin {-2.08 1.52}
        isr::via1 [expr {$x + 7.38}] [lindex $iovss_bus 0] [expr {$x + 10.98}] $rail_top
        isr::via1 [expr {$x + 1.0}] [expr {$ring_top - $ring_width}] [expr {$x + 6.0}] $ring_top
        isr::rect metal2 [expr {$x + 1.0}] [expr {$ring_top - $ring_width}] [expr {$x + 6.0}] [lindex $vdd33_bus 1]
    }

    # the diode's outer guard joins the ring in Metal1
    isr::ring metal1 [expr {$x - $gap}] [expr {$y0 - $gap}] \
        [expr {$x + $core_width + $gap}] [expr {$y0 + $core_height + $gap}] [expr {$gap + 0.2}]

    # rail pin on the right up to its bus, pad pin on the left down to the gate bus
    isr::rect metal2 [expr {$x + [lindex $rail 0]}] [expr {$y0 + 33.0}] [expr {$x + [lindex $rail 1]}] $rail_top
    isr::rect metal2 [expr {$x + [lindex $pin 0]}] [lindex $gate_bus 0] [expr {$x + [lindex $pin 1]}] \
        [expr {max($y0 + 8.0, $strap_top)}]
    set x [expr {$x + $pitch}]
}
set x_end [expr {$x - $pitch + $core_width + $ring_reach}]
set width [expr {$x_end + $margin}]
set height [expr {[lindex $vdd33_bus 1] + $margin}]
if {$width > 80.0} {
    puts "warning: isr_esd_sec is [format %.3f $width] um wide, more than the 80 um slice"
}

# BUSES AND PINS
isr::pin pad metal2 $margin [lindex $pad_bus 0] [expr {$width - $margin}] [lindex $pad_bus 1] 1
isr::pin gate metal2 [expr {$x_first - 2.12}] [lindex $gate_bus 0] [expr {$width - $margin}] [lindex $gate_bus 1] 2
isr::pin vdd33 metal2 $margin [lindex $vdd33_bus 0] [expr {$width - $margin}] [lindex $vdd33_bus 1] 3 power
isr::pin iovss metal1 $margin [lindex $iovss_bus 0] [expr {$width - $margin}] [lindex $iovss_bus 1] 4 ground

box 0 0 [isr::um $width] [isr::um $height]
property FIXED_BBOX [box values]
property LEFclass BLOCK

# OUTPUT
isr::write_views isr_esd_sec $out_dir $taps
puts "isr_esd_sec [format %.3f $width] x [format %.3f $height] um, rppd w $riso_w l $riso_l um"
quit -noprompt
