source [file join [file dirname [info script]] lib isr.tcl]
source [file join [file dirname [info script]] lib clamp.tcl]
source [file join [file dirname [info script]] lib channel.tcl]

# PARAMETERS
# Each device: name, kind, fingers, finger width, length and its nets as
# drain gate source. The schematic holds the same sizes.
set out_dir [expr {[info exists ::env(ISR_BUILD)] ? $::env(ISR_BUILD) : "build"}]
set cell isr_rx_lvds
set devices {
    MB1 hvn 2 2.0 1.0 {ibias ibias iovss}
    MB2 hvn 2 2.0 1.0 {pbias ibias iovss}
    MB4 hvn 2 0.5 2.0 {vcn vcn iovss}
    MB7 hvn 2 2.0 1.0 {vcp ibias iovss}
    MF3 hvn 2 2.0 1.0 {vfb vfb iovss}
    MTN hvn 4 10.0 1.0 {ntail ibias iovss}
    MN1 hvn 4 5.0 0.45 {b1 inp ntail}
    MN2 hvn 4 5.0 0.45 {b2 inn ntail}
    MC3 hvn 2 2.5 0.45 {x1 vcn a1}
    MC4 hvn 2 2.5 0.45 {x2 vcn a2}
    MK1 hvn 8 10.0 1.0 {a1 vfb iovss}
    MK2 hvn 8 10.0 1.0 {a2 vfb iovss}
    ML1 lvn 2 1.0 0.13 {y1 y1 iovss}
    ML2 lvn 2 1.0 0.13 {y2 y2 iovss}
    MM1 lvn 4 1.0 0.13 {pz y1 iovss}
    MM2 lvn 4 1.0 0.13 {z y2 iovss}
    MI1 lvn 2 1.0 0.13 {zb z iovss}
    MI3 lvn 2 1.0 0.13 {out zb iovss}
    MB3 hvp 2 4.0 1.0 {pbias pbias vdd33}
    MB5 hvp 2 4.0 1.0 {vcn pbias vdd33}
    MB6 hvp 2 0.5 2.0 {vcp vcp vdd33}
    MTP hvp 16 10.0 1.0 {ptail pbias vdd33}
    MS1 hvp 8 10.0 1.0 {b1 pbias vdd33}
    MS2 hvp 8 10.0 1.0 {b2 pbias vdd33}
    MC1 hvp 2 5.0 0.45 {x1 vcp b1}
    MC2 hvp 2 5.0 0.45 {x2 vcp b2}
    MF0 hvp 4 4.0 1.0 {ftail pbias vdd33}
    MF1 hvp 2 4.0 0.45 {vfb ibias ftail}
    MF2 hvp 2 4.0 0.45 {iovss cm ftail}
    MT2 hvp 8 10.0 1.0 {s2 pbias vdd33}
    M21 hvp 4 4.0 0.45 {y1 x1 s2}
    M22 hvp 4 4.0 0.45 {y2 x2 s2}
    MP1 hvp 8 8.0 0.45 {a1 inp ptail}
    MP2 hvp 8 8.0 0.45 {a2 inn ptail}
    MP3 lvp 4 2.0 0.13 {pz pz vdd}
    MP4 lvp 4 2.0 0.13 {z pz vdd}
    MI2 lvp 2 2.0 0.13 {zb z vdd}
    MI4 lvp 2 2.0 0.13 {out zb vdd}
}
# load resistors of the first stage: name, w, l, upper and lower head's net
set resistors {
    RL1 1.0 15.0 x1 cm
    RL2 1.0 15.0 x2 cm
}

# Groups from left to right: kind, ring net, members. A well group stands
# in an ntap1 ring on its net; the others share the cell's ptap1 ring. The
# input PMOS have their bulk on their tail, so they take a well of their own.
set bottom_row {
    {well ptail {MP1 MP2}}
    {substrate iovss {MN1 MN2 MTN MB1 MB2 MB7 MB4 MF3 MK1 MC3 MC4 MK2}}
    {resistors iovss {RL1 RL2}}
    {substrate iovss {ML1 ML2 MM1 MM2 MI1 MI3}}
}
set top_row {
    {well vdd33 {MTP MB3 MB5 MB6 MF0 MF1 MF2 MS1 MC1 MC2 MS2 MT2 M21 M22}}
    {well vdd {MP3 MP4 MI2 MI4}}
}
# pins on the cell's left or right edge, with their LEF use and direction
set pins {
    inp left signal input
    inn left signal input
    out right signal output
    ibias left signal inout
    vdd33 left power inout
    vdd right power inout
    iovss left ground inout
}

set margin 0.5
set ring_width 1.3
set inner_gap 1.2
set well_gap 1.5
set group_gap 3.0
set resistor_gap 3.0
set track_pitch 1.4
set channel_gap 1.0
set tab $channel::tab
set riser_width $channel::riser_width
set track_width $channel::track_width

foreach {name kind nf w l nets} $devices {
    dict set device_of $name [list $kind $nf $w $l $nets]
}
foreach {name w l upper lower} $resistors {
    dict set resistor_of $name [list $w $l $upper $lower]
}

# COLUMNS
# A device's slot runs from its gate tab to the end of its buses, and the
# next tab starts 1 um further on. Each group is laid out here, before any
# paint, so that the tracks can be packed from the risers' spans.
proc slot_width {name} {
    lassign [dict get $::device_of $name] kind nf w l
    expr {1.0 + $::tab + [channel::reach_of $nf $l]}
}

proc lay_out_row {row} {
    set x [expr {$::margin + $::ring_width + $::well_gap}]
    set groups {}
    foreach group $row {
        lassign $group kind net members
        set first [expr {$kind eq "well" ? $x + $::ring_width + $::inner_gap : $x}]
        set starts {}
        set cursor $first
        if {$kind eq "resistors"} {
            foreach name $members {
                lappend starts $cursor
                set cursor [expr {$cursor + [lindex [dict get $::resistor_of $name] 0] + $::resistor_gap}]
            }
            set end [expr {$cursor - $::resistor_gap}]
        } else {
            foreach name $members {
                lappend starts $cursor
                set cursor [expr {$cursor + [slot_width $name] + 1.0}]
            }
            set end [expr {$cursor - 1.0}]
        }
        set x1 [expr {$kind eq "well" ? $end + $::inner_gap + $::ring_width : $end}]
        lappend groups [dict create kind $kind net $net members $members starts $starts x0 $x x1 $x1]
        set x [expr {$x1 + $::group_gap}]
    }
    return $groups
}

set bottom [lay_out_row $bottom_row]
set top [lay_out_row $top_row]
set row_end 0
foreach group [concat $bottom $top] {
    set row_end [expr {max($row_end, [dict get $group x1])}]
}
set ring_x0 $margin
set ring_x1 [expr {$row_end + $well_gap + $ring_width}]
set width [expr {$ring_x1 + $margin}]

# The x spans of each terminal's riser, and of each ring tie.
set spans [dict create]
proc span {net x0 x1} {
    if {[dict exists $::spans $net]} {
        lassign [dict get $::spans $net] a b
        set x0 [expr {min($a, $x0)}]
        set x1 [expr {max($b, $x1)}]
    }
    dict set ::spans $net [list $x0 $x1]
}

foreach group [concat $bottom $top] {
    dict with group {
        if {$kind eq "well"} {
            set tie [expr {$x1 - 0.55 - $riser_width}]
            span $net $tie [expr {$tie + $riser_width}]
        }
        if {$kind eq "resistors"} {
            foreach name $members start $starts {
                lassign [dict get $resistor_of $name] w l upper lower
                span $upper $start [expr {$start + $w}]
            }
            set mid [expr {[lindex $starts 0] + [lindex [dict get $resistor_of [lindex $members 0]] 0] + $resistor_gap / 2.0}]
            span $lower [expr {$mid - $riser_width / 2.0}] [expr {$mid + $riser_width / 2.0}]
            continue
        }
        foreach name $members start $starts {
            lassign [dict get $device_of $name] type nf w l nets
            lassign $nets drain gate source
            set x0 [expr {$start + 1.0 + $tab}]
            span $gate $start [expr {$start + $tab}]
            span $source [expr {$x0 + 0.1}] [expr {$x0 + 0.1 + $riser_width}]
            set reach [expr {$x0 + [channel::reach_of $nf $l]}]
            span $drain [expr {$reach - 0.1 - $riser_width}] [expr {$reach - 0.1}]
        }
    }
}
foreach {net side use class} $pins {
    lassign [dict get $spans $net] x0 x1
    if {$side eq "left"} {set x0 0} else {set x1 $width}
    dict set spans $net [list $x0 $x1]
}

# TRACKS
# Left-edge packing: each net takes the lowest track whose last span ends
# at least 1 um before its own begins.
set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]]
set track_ends {}
set track_of [dict create]
foreach item $order {
    set net [lindex $item 0]
    lassign [dict get $spans $net] x0 x1
    set chosen -1
    for {set i 0} {$i < [llength $track_ends]} {incr i} {
        if {[lindex $track_ends $i] + 1.0 <= $x0} {set chosen $i; break}
    }
    if {$chosen < 0} {
        lappend track_ends $x1
        set chosen [expr {[llength $track_ends] - 1}]
    } else {
        lset track_ends $chosen $x1
    }
    dict set track_of $net $chosen
}

# ROWS
# y: edge, ptap1 ring, bottom row, channel, top row, ring, edge. In the
# bottom row the substrate devices stand on the ring's gap, a well group's
# devices inside their own ring.
set ring_y0 $margin
set substrate_base [expr {$ring_y0 + $ring_width + $inner_gap}]
set bottom_well_y0 [expr {$ring_y0 + $ring_width + $well_gap}]
set well_base_offset [expr {$ring_width + $inner_gap}]

set bottom_top 0
foreach group $bottom {
    dict with group {
        foreach name $members {
            if {$kind eq "resistors"} {
                lassign [dict get $resistor_of $name] w l
                set top_y [expr {$substrate_base + $l + 3.0}]
            } else {
                lassign [dict get $device_of $name] type nf w l
                set base [expr {$kind eq "well" ? $bottom_well_y0 + $well_base_offset : $substrate_base}]
                set top_y [expr {$base + [channel::height_of $w]}]
                if {$kind eq "well"} {set top_y [expr {$top_y + $inner_gap + $ring_width}]}
            }
            set bottom_top [expr {max($bottom_top, $top_y)}]
        }
    }
}
set channel_y0 [expr {$bottom_top + $channel_gap}]
set channel::track_y [dict create]
dict for {net index} $track_of {
    dict set channel::track_y $net [expr {$channel_y0 + $index * $track_pitch}]
}
set channel_y1 [expr {$channel_y0 + ([llength $track_ends] - 1) * $track_pitch + $track_width}]
set top_well_y0 [expr {$channel_y1 + $channel_gap}]

load $cell

# DEVICES
# Risers from the top row come down on Metal3, those from the bottom row go
# up on Metal5, so the two rows never meet in the channel.
set taps {}
proc draw_row {groups row well_y0} {
    set row_top 0
    set wells {}
    foreach group $groups {
        dict with group {
            if {$kind eq "resistors"} continue
            set base [expr {$kind eq "well" ? $well_y0 + $::well_base_offset : $::substrate_base}]
            set layer [expr {$row eq "top" ? "metal3" : "metal5"}]
            set group_top 0
            foreach name $members start $starts {
                lassign [dict get $::device_of $name] type nf w l nets
                set facts [channel::device $type [expr {$start + 1.0 + $::tab}] $base $nf $w $l]
                foreach terminal_net $nets terminal {drain gate source} {
                    channel::riser $terminal_net [dict get $facts $terminal] $layer
                }
                set group_top [expr {max($group_top, [dict get $facts top])}]
            }
            if {$kind eq "well"} {
                lappend wells [list $net $x0 $well_y0 $x1 [expr {$group_top + $::inner_gap + $::ring_width}] $layer]
            }
            set row_top [expr {max($row_top, $group_top)}]
        }
    }
    return [list $row_top $wells]
}
lassign [draw_row $bottom bottom $bottom_well_y0] bottom_device_top bottom_wells
lassign [draw_row $top top $top_well_y0] top_device_top top_wells

# RESISTORS
# Each rppd stands with its upper head under the channel. The lower heads
# are strapped together on Metal1, and cm rises between the two bodies.
foreach group $bottom {
    dict with group {
        if {$kind ne "resistors"} continue
        set heads {}
        foreach name $members start $starts {
            lassign [dict get $resistor_of $name] w l upper lower
            lassign [isr::rppd_bare $name $start $substrate_base $w $l] r_bottom r_top
            set head [list $start [expr {$r_top - 0.8}] [expr {$start + $w}] $r_top]
            clamp::stack metal1 metal3 {*}$head
            channel::riser $upper $head metal5
            lappend heads [list $start $r_bottom [expr {$start + $w}]]
        }
        lassign [lindex $heads 0] first_x r_bottom
        set last_x [lindex $heads end 2]
        isr::rect metal1 $first_x $r_bottom $last_x [expr {$r_bottom + 0.8}]
        set mid [expr {[lindex $heads 0 2] + $resistor_gap / 2.0}]
        set box [list [expr {$mid - $riser_width / 2.0}] $r_bottom [expr {$mid + $riser_width / 2.0}] [expr {$r_bottom + 0.8}]]
        clamp::stack metal1 metal3 {*}$box
        channel::riser $lower $box metal5
    }
}

# TAP RINGS
# Each ntap1 ring is tied to its net at the side that faces the channel.
foreach well [concat $bottom_wells $top_wells] {
    lassign $well net x0 y0 x1 y1 layer
    isr::tap_ring ntap $x0 $y0 $x1 $y1 $ring_width
    isr::rect nwell $x0 $y0 $x1 $y1
    lappend taps well [expr {$x0 + $ring_width / 2.0}] [expr {($y0 + $y1) / 2.0}]
    set tie_x [expr {$x1 - 0.55 - $riser_width}]
    if {$layer eq "metal3"} {
        set box [list $tie_x [expr {$y0 + 0.35}] [expr {$tie_x + $riser_width}] [expr {$y0 + $ring_width - 0.35}]]
    } else {
        set box [list $tie_x [expr {$y1 - $ring_width + 0.35}] [expr {$tie_x + $riser_width}] [expr {$y1 - 0.35}]]
    }
    clamp::stack metal1 metal3 {*}$box
    channel::riser $net $box $layer
}
set top_ring_top 0
foreach well $top_wells {set top_ring_top [expr {max($top_ring_top, [lindex $well 4])}]}
set ring_y1 [expr {$top_ring_top + $well_gap + $ring_width}]
set height [expr {$ring_y1 + $margin}]
isr::tap_ring ptap $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_width
lappend taps sub! [expr {$ring_x0 + $ring_width / 2.0}] [expr {($ring_y0 + $ring_y1) / 2.0}]

# TRACKS
# Metal4 over each net's span; iovss reaches the ptap1 ring's left side,
# where a stack joins the two.
dict for {net ty} $channel::track_y {
    lassign [dict get $spans $net] x0 x1
    isr::rect metal4 $x0 $ty $x1 [expr {$ty + $track_width}]
}
set iy [dict get $channel::track_y iovss]
clamp::stack metal1 metal4 [expr {$ring_x0 + 0.2}] $iy [expr {$ring_x0 + $ring_width - 0.2}] [expr {$iy + $track_width}]

channel::check_risers $cell

# PINS
set index 0
foreach {net side use class} $pins {
    set ty [dict get $channel::track_y $net]
    set x0 [expr {$side eq "left" ? 0 : $width - 2.0}]
    isr::pin $net metal4 $x0 $ty [expr {$x0 + 2.0}] [expr {$ty + $track_width}] [incr index] $use $class
}

box 0 0 [isr::um $width] [isr::um $height]
property FIXED_BBOX [box values]
property LEFclass BLOCK

# OUTPUT
isr::write_views $cell $out_dir $taps
puts "$cell [format %.3f $width] x [format %.3f $height] um, [llength $track_ends] tracks"
quit -noprompt
