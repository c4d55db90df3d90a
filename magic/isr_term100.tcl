source [file join [file dirname [info script]] lib isr.tcl]
source [file join [file dirname [info script]] lib clamp.tcl]

# PARAMETERS
# Each leg is about 48.5 ohm in the kit's typical rppd model with its
# contacts, and the two cap_cmim hold the centre tap (doc/spec.md, section
# Termination). The schematic carries the same sizes.
set leg_w 20.0
set leg_l 3.46
set cap_side 70.0
set out_dir [expr {[info exists ::env(ISR_BUILD)] ? $::env(ISR_BUILD) : "build"}]

set margin 0.5
set pad_bus {0.5 3.5}
set ct_bus {13.0 16.0}
set gap 6.0
set column_w 4.0

set plate [expr {$cap_side + 1.2}]
set cap_a_x0 $margin
set cap_b_x0 [expr {$cap_a_x0 + $plate + $gap}]
set middle [expr {$cap_a_x0 + $plate + $gap / 2.0}]
set column [list [expr {$middle - $column_w / 2.0}] [expr {$middle + $column_w / 2.0}]]
set cap_y0 [expr {[lindex $ct_bus 1] + 1.0}]
set width [expr {$cap_b_x0 + $plate + $margin}]
set height [expr {$cap_y0 + $plate + $margin}]

load isr_term100

# LEGS
# Each rppd keeps the generator's p+ guard ring on iovss, with the kit's
# sub! label as on our other tap rings. The kit's LVS deck extracts no ptap1
# from it, because its tie and the substrate are both iovss. The legs stand
# on either side of the iovss column, each guard ring 2 um from it. The
# lower end is the pad end, the upper end the centre tap.
set guard_y 6.0
set legs {}
set taps {}
foreach {name side} {R1 left R2 right} {
    # the guard ring's centre line lies 0.56 um outside the body
    if {$side eq "left"} {
        set gx [expr {[lindex $column 0] - 2.0 - ($leg_w + 1.12)}]
    } else {
        set gx [expr {[lindex $column 1] + 2.0}]
    }
    lassign [isr::rppd $name $gx $guard_y $leg_w $leg_l] cx cy guard_w guard_h
    set strip_x0 [expr {$cx - $leg_w / 2.0 + 0.07}]
    set strip_x1 [expr {$cx + $leg_w / 2.0 - 0.07}]
    set pad_strip_top [expr {$cy - $leg_l / 2.0 - 0.055}]
    set ct_strip_bottom [expr {$cy + $leg_l / 2.0 + 0.055}]
    lappend taps sub! $gx [expr {$guard_y + $guard_h / 2.0}]
    lappend legs [dict create x0 $strip_x0 x1 $strip_x1 pad_top $pad_strip_top ct_bottom $ct_strip_bottom]

    # guard ring across to the iovss column
    if {$side eq "left"} {
        isr::rect metal1 [expr {$gx + $guard_w - 0.08}] [expr {$guard_y - 0.08}] [lindex $column 0] [expr {$guard_y + $guard_h + 0.08}]
    } else {
        isr::rect metal1 [lindex $column 1] [expr {$guard_y - 0.08}] [expr {$gx + 0.08}] [expr {$guard_y + $guard_h + 0.08}]
    }
}

# PAD STRAPS
# Each pad end comes down in Metal2, as wide as its contact strip, and joins
# its pad pin on Metal3 through one Via2 array.
foreach leg $legs {
    dict with leg {
        isr::rect metal2 $x0 [lindex $pad_bus 0] $x1 $pad_top
    }
}
set leg_a [lindex $legs 0]
set leg_b [lindex $legs 1]
clamp::via via2 [dict get $leg_a x0] [lindex $pad_bus 0] [dict get $leg_a x1] [lindex $pad_bus 1]
clamp::via via2 [dict get $leg_b x0] [lindex $pad_bus 0] [dict get $leg_b x1] [lindex $pad_bus 1]

# CENTRE TAP
# Both upper ends go up in Metal2 to the ct bus, which stacks up to each
# capacitor's bottom plate under a skirt of Metal5 below the MIM.
foreach leg $legs {
    dict with leg {
        isr::rect metal2 $x0 $ct_bottom $x1 [lindex $ct_bus 1]
    }
}
set ct_x0 [dict get $leg_a x0]
set ct_x1 [dict get $leg_b x1]
isr::rect metal2 $ct_x0 [lindex $ct_bus 0] $ct_x1 [lindex $ct_bus 1]
foreach leg $legs cap_x0 [list $cap_a_x0 $cap_b_x0] {
    set sx0 [expr {max([dict get $leg x0], $cap_x0 + 0.5)}]
    set sx1 [expr {min([dict get $leg x1], $cap_x0 + $plate - 0.5)}]
    clamp::stack metal2 metal5 $sx0 [lindex $ct_bus 0] $sx1 [lindex $ct_bus 1]
    isr::rect metal5 $cap_x0 [lindex $ct_bus 0] [expr {$cap_x0 + $plate}] $cap_y0
}

# CAPACITORS
clamp::mim $cap_a_x0 $cap_y0 $cap_side $cap_side
clamp::mim $cap_b_x0 $cap_y0 $cap_side $cap_side

# IOVSS COLUMN
# The top plates meet over the gap on a TopMetal1 tab, which comes down
# through an island of every metal into the Metal1 column between the legs.
set tab_y0 [expr {$cap_y0 + $plate / 2.0 - 3.0}]
set tab_y1 [expr {$tab_y0 + 6.0}]
isr::rect metal6 [expr {$cap_a_x0 + $cap_side - 1.0}] $tab_y0 [expr {$cap_b_x0 + 2.0}] $tab_y1
clamp::stack metal1 metal5 [lindex $column 0] $tab_y0 [lindex $column 1] $tab_y1
# Magic cuts TopVia1 (0.42 um) only in a region of 0.62 um or more
isr::rect via5 [expr {$middle - 1.5}] [expr {$tab_y0 + 0.5}] [expr {$middle + 1.5}] [expr {$tab_y1 - 0.5}]
set column_y0 [expr {$guard_y - 0.08}]
isr::rect metal1 [lindex $column 0] $column_y0 [lindex $column 1] $tab_y1

# PINS
isr::pin padp metal3 [dict get $leg_a x0] [lindex $pad_bus 0] [dict get $leg_a x1] [lindex $pad_bus 1] 1
isr::pin padn metal3 [dict get $leg_b x0] [lindex $pad_bus 0] [dict get $leg_b x1] [lindex $pad_bus 1] 2
isr::pin ct metal2 [expr {$middle - 3.0}] [lindex $ct_bus 0] [expr {$middle + 3.0}] [lindex $ct_bus 1] 3
isr::pin iovss metal1 [lindex $column 0] [expr {$guard_y + 1.0}] [lindex $column 1] [expr {$guard_y + 4.0}] 4 ground

box 0 0 [isr::um $width] [isr::um $height]
property FIXED_BBOX [box values]
property LEFclass BLOCK

# OUTPUT
isr::write_views isr_term100 $out_dir $taps
puts "isr_term100 [format %.3f $width] x [format %.3f $height] um, rppd w $leg_w l $leg_l um, two cap_cmim $cap_side x $cap_side um"
quit -noprompt
