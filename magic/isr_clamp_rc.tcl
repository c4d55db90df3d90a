source [file join [file dirname [info script]] lib isr.tcl]
source [file join [file dirname [info script]] lib clamp.tcl]

# PARAMETERS
set variant [expr {[info exists ::env(ISR_VARIANT)] ? $::env(ISR_VARIANT) : ""}]
set out_dir [expr {[info exists ::env(ISR_BUILD)] ? $::env(ISR_BUILD) : "build"}]

# rows: clamp fingers per row; driver: {fingers width} of the inverter's PMOS
# and NMOS; trigger: height of the RC capacitor's MIM (0 fills the cell);
# couplings: MIMs from the supply to the clamp gate, which share what the
# trigger leaves; pulldown: rhigh length from the clamp gate to iovss (0 for
# none), which holds the gate while the inverter is still off on a slow ramp;
# drain_reach: how far a drain bus's Metal2 and its islands reach past the bus
# over the gate bus on each side (0 for none); source_cuts: 1 to join each
# source strip to the iovss plane along its finger; feed: where the next
# level connects, edge (the bottom edge) or middle; resistor: where the
# trigger's rhigh stands, column (beside the rows) or driver (lying beside
# the inverter)
set drain_reach 0.0
set source_cuts 0
switch -- $variant {
    hv {
        set supply vdd33
        set n hvn
        set p hvp
        set length 0.45
        set finger 50.0
        set rows {240}
        set driver_p {28 36.0}
        set driver_n {8 36.0}
        set gate_bus 1.0
        set trigger 18.7
        set couplings 2
        set pulldown 7.4
        set feed edge
        set resistor driver
    }
    lv {
        set supply vdd
        set n lvn
        set p lvp
        set length 0.13
        set finger 25.0
        set rows {90 90}
        set driver_p {36 25.0}
        set driver_n {10 25.0}
        set gate_bus 0.6
        set trigger 0
        set couplings 0
        set pulldown 0
        set drain_reach 1.0
        set source_cuts 1
        set feed middle
        set resistor column
    }
    default {error "ISR_VARIANT must be hv or lv, not '$variant'"}
}
# the loop budget's study draws the hv clamp wider (ISR_HV_FINGERS)
if {$variant eq "hv" && [info exists ::env(ISR_HV_FINGERS)]} {
    isr::count ISR_HV_FINGERS $::env(ISR_HV_FINGERS) 240 400
    set rows [list $::env(ISR_HV_FINGERS)]
}
set cell isr_clamp_rc_$variant
if {$feed eq "edge" && [llength $rows] != 1} {error "$cell: the edge feed reaches the drain bus of one row only"}

set edge 2.43
set margin 0.5
set ring_width 1.3
set ring_gap 0.5
set riser 1.0
set bus 3.0
set bus_gap 0.3
proc row_length {nf} {
    clamp::row_length $nf $::length
}

# Tie columns split the rows into segments of at most 34 um, so that no part
# of the clamp's N+Activ stands more than about 18 um from a tie (LU.b: 20 um).
set tie_reach 34.0
set seg_max 2
while {[row_length [expr {$seg_max + 2}]] <= $tie_reach} {incr seg_max 2}
proc tied_length {nf} {
    clamp::tied_length $nf $::seg_max $::length
}
set row_width [tied_length [tcl::mathfunc::max {*}$rows]]

# x: edge, ring, gap, gate riser, gap, rows, gap, resistor column, gap, ring, edge
set ring_x0 $edge
set riser_l [expr {$ring_x0 + $ring_width + $ring_gap}]
set x0 [expr {$riser_l + $riser + 1.0}]
set x1 [expr {$x0 + $row_width}]
set col_x0 [expr {$x1 + 1.0}]
set col_x1 [expr {$col_x0 + 1.0}]
set ring_x1 [expr {$col_x1 + $ring_gap + $ring_width}]
set width [expr {$ring_x1 + $edge}]

load $cell

# CLAMP ROWS
# Rows alternate so that neighbours share a bus: source bus, row (gates up),
# drain bus, row (gates down), source bus, and so on.
set ring_y0 $margin
set y [expr {$ring_y0 + $ring_width + $ring_gap}]
set source_buses {}
set drain_buses {}
set gate_buses {}
set row_bodies {}
set row_sources {}
set tie_labels {}
set flip 0
lappend source_buses [list $y [expr {$y + $bus}]]
set y [expr {$y + $bus}]
foreach nf $rows {
    set rx0 [expr {$x0 + ($row_width - [tied_length $nf]) / 2.0}]
    if {!$flip} {
        set source_to [expr {$y - 0.5}]
        set ya [expr {$y + $bus_gap}]
        set yt [expr {$ya + $finger}]
        set gate [list [expr {$yt + 0.14}] [expr {$yt + 0.14 + $gate_bus}]]
        set drain [list [expr {[lindex $gate 1] + 0.4}] [expr {[lindex $gate 1] + 0.4 + $bus}]]
        set drawn [clamp::tied_row $n $rx0 $ya $nf $seg_max $finger $length 0 $gate_bus $source_to [expr {[lindex $drain 0] + 0.5}]]
        lappend row_bodies [list $ya $yt]
        lappend drain_buses $drain
        set y [lindex $drain 1]
    } else {
        set gate [list [expr {$y + 0.4}] [expr {$y + 0.4 + $gate_bus}]]
        set ya [expr {[lindex $gate 1] + 0.14}]
        set yt [expr {$ya + $finger}]
        set source [list [expr {$yt + $bus_gap}] [expr {$yt + $bus_gap + $bus}]]
        set drawn [clamp::tied_row $n $rx0 $ya $nf $seg_max $finger $length 1 $gate_bus [expr {[lindex $source 0] + 0.5}] [expr {$y - 0.5}]]
        lappend row_bodies [list $ya $yt]
        lappend source_buses $source
        set y [lindex $source 1]
    }
    lappend row_sources [lindex $drawn 2]
    foreach tie_x [lindex $drawn 3] {
        lappend tie_labels sub! $tie_x [expr {$ya + $finger / 2.0}]
    }
    lappend gate_buses $gate
    set flip [expr {!$flip}]
}
set rows_top $y

foreach span [concat $source_buses $drain_buses] {
    isr::rect metal1 $x0 [lindex $span 0] $x1 [lindex $span 1]
}

# every row's gate bus out to the riser
foreach span $gate_buses {
    isr::rect metal1 $riser_l [lindex $span 0] $x1 [lindex $span 1]
}

# DRIVER
# The inverter stands above the rows: its PMOS in an NWell inside an ntap1
# ring on the supply, its NMOS to the right. Both gate buses carry the RC
# node, both drain buses the clamp gate.
lassign $driver_p p_fingers p_width
lassign $driver_n n_fingers n_width
set driver_bus 2.0
set inner_gap 1.2
set well_y0 [expr {$rows_top + 0.8}]
set p_ring_x0 $x0
set p_x0 [expr {$p_ring_x0 + $ring_width + $inner_gap}]
set p_x1 [expr {$p_x0 + [row_length $p_fingers]}]
set p_ring_x1 [expr {$p_x1 + $inner_gap + $ring_width}]
set n_x0 [expr {$p_ring_x1 + 1.5}]
set n_x1 [expr {$n_x0 + [row_length $n_fingers]}]
if {$n_x1 + 2.0 > $x1} {error "$cell: the driver is [format %.2f [expr {$n_x1 + 2.0 - $x0}]] um wide, more than the rows"}

set low_bus [list [expr {$well_y0 + $ring_width + $inner_gap}] [expr {$well_y0 + $ring_width + $inner_gap + $driver_bus}]]
set ya [expr {[lindex $low_bus 1] + $bus_gap}]
set driver_width [expr {max($p_width, $n_width)}]
set p_ya [expr {$ya + $driver_width - $p_width}]
set n_ya [expr {$ya + $driver_width - $n_width}]
set yt [expr {$ya + $driver_width}]
set rc_bus [list [expr {$yt + 0.14}] [expr {$yt + 0.14 + $gate_bus}]]
set gate_net [list [expr {[lindex $rc_bus 1] + 0.4}] [expr {[lindex $rc_bus 1] + 0.4 + $driver_bus}]]
set well_y1 [expr {[lindex $gate_net 1] + $inner_gap + $ring_width}]

clamp::fet_row $p $p_x0 $p_ya $p_fingers $p_width $length 0 $gate_bus [expr {[lindex $low_bus 1] - 0.5}] [expr {[lindex $gate_net 0] + 0.5}]
clamp::fet_row $n $n_x0 $n_ya $n_fingers $n_width $length 0 $gate_bus [expr {[lindex $low_bus 1] - 0.5}] [expr {[lindex $gate_net 0] + 0.5}]

# the NMOS's tie on its left, down to its source bus
set tie_x0 [expr {$n_x0 - $clamp::tie_gap - $clamp::tie_width}]
if {$tie_x0 - $p_ring_x1 < 0.62} {error "$cell: the driver's tie stands [format %.2f [expr {$tie_x0 - $p_ring_x1}]] um from the NWell, under NW.f1's 0.62 um"}
if {$n_x1 - $tie_x0 > $tie_reach / 2.0} {error "$cell: the driver's NMOS reaches [format %.2f [expr {$n_x1 - $tie_x0}]] um from its tie"}
clamp::tie_column $n $tie_x0 $n_ya $yt [expr {[lindex $low_bus 1] - 0.5}] [expr {$yt - 0.07}]
lappend tie_labels sub! [expr {$tie_x0 + $clamp::tie_width / 2.0}] [expr {($n_ya + $yt) / 2.0}]
foreach {bx0 bx1} [list $p_x0 $p_x1 $n_x0 $n_x1] {
    isr::rect metal1 $bx0 [lindex $low_bus 0] $bx1 [lindex $low_bus 1]
    isr::rect metal2 $bx0 [lindex $low_bus 0] $bx1 [lindex $low_bus 1]
}
isr::rect metal1 $tie_x0 [lindex $low_bus 0] $n_x0 [lindex $low_bus 1]

isr::tap_ring ntap $p_ring_x0 $well_y0 $p_ring_x1 $well_y1 $ring_width
isr::rect nwell $p_ring_x0 $well_y0 $p_ring_x1 $well_y1
set taps [list well [expr {$p_ring_x0 + $ring_width / 2.0}] [expr {($well_y0 + $well_y1) / 2.0}]]

# CLAMP GATE
# Both drain buses, on Metal2 alone where the bar crosses the ntap1 ring, and
# the riser on the left down to every row. The riser runs the cell's full
# height, so that a coupling capacitor's top plate can land anywhere on it.
isr::rect metal2 $riser_l [lindex $gate_net 0] $n_x1 [lindex $gate_net 1]
foreach {bx0 bx1} [list $p_x0 $p_x1 $n_x0 $n_x1] {
    isr::rect metal1 $bx0 [lindex $gate_net 0] $bx1 [lindex $gate_net 1]
}
set riser_y0 [expr {$ring_y0 + $ring_width + $ring_gap}]
isr::rect metal1 $riser_l $riser_y0 [expr {$riser_l + $riser}] [lindex $gate_net 1]
isr::rect metal2 $riser_l $riser_y0 [expr {$riser_l + $riser}] [lindex $gate_net 1]
foreach span $gate_buses {
    clamp::via via1 $riser_l [lindex $span 0] [expr {$riser_l + $riser}] [lindex $span 1] 0.1
}

# RC NODE
# The two gate buses joined across the ring on Metal2, then out to the
# resistor: in the column on the right, or lying right of the NMOS with its
# lead 1 um wide at its left end
set lead_x0 [expr {$n_x1 + 2.3}]
set lead_x1 [expr {$lead_x0 + 1.0}]
set rc_x1 [expr {$resistor eq "driver" ? $lead_x1 : $col_x1}]
isr::rect metal1 $p_x1 [lindex $rc_bus 0] [expr {$p_x1 + 0.6}] [lindex $rc_bus 1]
clamp::via via1 [expr {$p_x1 + 0.1}] [lindex $rc_bus 0] [expr {$p_x1 + 0.6}] [lindex $rc_bus 1] 0.1
isr::rect metal2 [expr {$p_x1 + 0.1}] [lindex $rc_bus 0] [expr {$n_x0 - 0.1}] [lindex $rc_bus 1]
isr::rect metal1 [expr {$n_x0 - 0.6}] [lindex $rc_bus 0] $n_x0 [lindex $rc_bus 1]
clamp::via via1 [expr {$n_x0 - 0.6}] [lindex $rc_bus 0] [expr {$n_x0 - 0.1}] [lindex $rc_bus 1] 0.1
isr::rect metal1 $n_x1 [lindex $rc_bus 0] $rc_x1 [lindex $rc_bus 1]

set top [expr {$well_y1 + 1.0}]
set ring_y1 [expr {$top + $ring_width}]
set height [expr {$ring_y1 + $margin}]

# CAPACITORS
# The MIMs stand over the devices, right of a column where their top plates
# come down: the trigger's to iovss, the couplings' to the clamp gate riser.
set mim_x0 [expr {$riser_l + $riser + 1.0}]
set mim_w [expr {$width - 0.6 - $mim_x0 - 1.2}]
set mim_y1 [expr {$height - $margin}]
set mim_y0 $margin
set mim_space 0.6
set available [expr {$mim_y1 - $mim_y0}]
if {$trigger == 0} {set trigger [expr {$available - 1.2}]}
set trigger_l [expr {min($trigger, 5625.0 / $mim_w)}]
set trigger_y0 [expr {$mim_y1 - $trigger_l - 1.2}]
clamp::mim $mim_x0 $trigger_y0 $mim_w $trigger_l

# The couplings share the bands that the trigger leaves, all of one size.
# Fed from the edge, the MIMs leave a gap over the drain bus, where the
# supply comes down from TopMetal2.
if {$feed eq "edge"} {
    lassign [lindex $drain_buses 0] d0 d1
    set gap [list [expr {$d0 - 3.0}] $d1]
    set bands [list [list $mim_y0 [expr {[lindex $gap 0] - $mim_space}]] \
        [list [expr {[lindex $gap 1] + $mim_space}] [expr {$trigger_y0 - $mim_space}]]]
} else {
    set bands [list [list $mim_y0 [expr {$trigger_y0 - $mim_space}]]]
}
set couplings_l {}
set coupling_spans {}
if {$couplings} {
    if {$couplings % [llength $bands]} {error "$cell: $couplings couplings do not share [llength $bands] bands evenly"}
    set per_band [expr {$couplings / [llength $bands]}]
    set each [expr {5625.0 / $mim_w}]
    foreach band $bands {
        lassign $band b0 b1
        set each [expr {min($each, ($b1 - $b0 + $mim_space) / $per_band - $mim_space - 1.2)}]
    }
    set each [expr {floor($each * 100) / 100.0}]
    foreach band $bands {
        set y [lindex $band 0]
        for {set i 0} {$i < $per_band} {incr i} {
            clamp::mim $mim_x0 $y $mim_w $each
            lappend couplings_l [list $y [expr {$y + $each + 1.2}]]
            set y [expr {$y + $each + 1.2 + $mim_space}]
        }
    }
}

# RESISTOR
# Its length sets 1 us with the trigger capacitor (1.5 fF/um2 and 0.19 fF/um,
# 1360 ohm per square). In the right column the rhigh stands beside the rows,
# its upper end on the RC node and its lower end on the supply. Beside the
# driver it lies right of the NMOS, its left end on the RC node's lead and
# its right end on the supply.
set trigger_c [expr {1.5e-15 * $mim_w * $trigger_l + 0.19e-15 * 2 * ($mim_w + $trigger_l)}]
set r_length [expr {round(1e-6 / $trigger_c / 1360.0 * 0.5 * 100) / 100.0}]

# An rhigh as isr::rhigh draws it, turned to lie along x with its lower
# left corner at x y; returns the outer ends of its two heads.
proc lying_rhigh {name x y w l} {
    box [isr::um $x] [isr::um $y] [isr::um $x] [isr::um $y]
    magic::gencell sg13g2::rhigh $name w $w l $l guard 0 bar 0 vias 0
    set drawn [cellname list property [instance list celldef $name] parameters]
    foreach key {w l} {
        if {abs([dict get $drawn $key] - [set $key]) > 1e-6} {
            error "the rhigh generator drew $key = [dict get $drawn $key] um, not [set $key] um"
        }
    }
    select cell $name
    clockwise 90
    set bounds [box values]
    flatten -doinplace $name
    select clear
    box [isr::um [expr {$x - 1.0}]] [isr::um [expr {$y - 1.0}]] [isr::um [expr {[lindex $bounds 2] + 1.0}]] [isr::um [expr {$y + $w + 1.0}]]
    erase labels
    return [list [lindex $bounds 0] [lindex $bounds 2]]
}

if {$resistor eq "column"} {
    set r_y1 [expr {$rows_top - 1.0}]
    set r_y0 [expr {$r_y1 - $r_length - 0.86}]
    if {$r_y0 < $ring_y0 + $ring_width + 3.0} {error "$cell: an rhigh of $r_length um does not fit beside the rows"}
    lassign [isr::rhigh R1 [expr {($col_x0 + $col_x1) / 2.0 - 0.25}] $r_y0 0.5 $r_length] r_bottom r_top
    isr::rect metal1 $col_x0 [expr {$r_top - 0.3}] $col_x1 [lindex $rc_bus 1]
    isr::rect metal1 $col_x0 [expr {$r_bottom - 3.0}] $col_x1 [expr {$r_bottom + 0.3}]
} else {
    set r_y [expr {(max($p_ya, $n_ya) + $yt) / 2.0}]
    lassign [lying_rhigh R1 [expr {$lead_x0 + 0.7}] [expr {$r_y - 0.25}] 0.5 $r_length] r_left r_right
    if {$r_right + 3.5 > $x1} {error "$cell: an rhigh of $r_length um does not fit beside the driver"}
    isr::rect metal1 $lead_x0 [expr {$r_y - 0.5}] $lead_x1 [lindex $rc_bus 1]
    isr::rect metal1 [expr {$r_right - 0.3}] [expr {$r_y - 0.5}] [expr {$r_right + 3.0}] [expr {$r_y + 0.5}]
}

# the gate pull-down in the same column, between the first source bus and
# the first row's gate bus
if {$pulldown > 0} {
    lassign [lindex $source_buses 0] s0 s1
    lassign [lindex $gate_buses 0] g0 g1
    set p_y0 [expr {($s1 + $g0) / 2.0 - ($pulldown + 0.86) / 2.0}]
    if {$resistor eq "column" && $p_y0 + $pulldown + 0.86 + 1.0 > $r_bottom - 3.5} {error "$cell: the gate pull-down meets the rhigh's lead"}
    lassign [isr::rhigh R4 [expr {($col_x0 + $col_x1) / 2.0 - 0.25}] $p_y0 0.5 $pulldown] p_bottom p_top
    isr::rect metal1 $col_x0 [expr {$p_top - 0.3}] $col_x1 $g1
    isr::rect metal1 $x1 $g0 $col_x1 $g1
    isr::rect metal1 $col_x0 $s0 $col_x1 [expr {$p_bottom + 0.3}]
    isr::rect metal1 $x1 $s0 $col_x1 $s1
}

# TAP RING
isr::tap_ring ptap $ring_x0 $ring_y0 $ring_x1 $ring_y1 $ring_width
lappend taps sub! [expr {$ring_x0 + $ring_width / 2.0}] [expr {($ring_y0 + $ring_y1) / 2.0}]

# Each tie column carries the label too: the kit's LVS deck takes an
# unlabelled one for a plain substrate contact, which shorts iovss to the
# substrate net and folds the ring's ptap1 away.
lappend taps {*}$tie_labels

# SUPPLY PLANES
# iovss on Metal3 and the supply on Metal4 over the whole cell, each joined to
# its buses along their length.
isr::rect metal3 $ring_x0 $ring_y0 $ring_x1 $ring_y1
isr::rect metal4 $ring_x0 $ring_y0 $ring_x1 $ring_y1

proc hole {layer x0 y0 x1 y1} {
    box [isr::um [expr {$x0 - 0.4}]] [isr::um [expr {$y0 - 0.4}]] [isr::um [expr {$x1 + 0.4}]] [isr::um [expr {$y1 + 0.4}]]
    erase $layer
}

# supply islands along a Metal2 bus from x0 to x1
proc islands {x0 x1 y0 y1} {
    set size 3.0
    set step 5.0
    set count [expr {max(1, int(floor(($x1 - $x0 - $size) / $step)) + 1)}]
    set start [expr {$x0 + ($x1 - $x0 - $size - ($count - 1) * $step) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set ix [expr {$start + $i * $step}]
        hole metal3 $ix $y0 [expr {$ix + $size}] $y1
        clamp::stack metal2 metal4 $ix $y0 [expr {$ix + $size}] $y1
    }
}

# A via region in segments of about 10 um, each of which Magic's resistance
# extraction takes as a contact of its own. One region along a whole bus
# joins the two metals at a single point of its network.
proc segments {x0 x1} {
    set count [expr {int(ceil(($x1 - $x0) / 10.0))}]
    set pitch [expr {($x1 - $x0) / $count}]
    set edges {}
    for {set i 0} {$i < $count} {incr i} {
        lappend edges [expr {$x0 + $i * $pitch}] [expr {$x0 + ($i + 1) * $pitch}]
    }
    return $edges
}

proc segmented_via {layer x0 y0 x1 y1 inset} {
    foreach {sx0 sx1} [segments $x0 $x1] {
        clamp::via $layer $sx0 $y0 $sx1 $y1 $inset
    }
}

# Fed from the edge, iovss spreads from the middle of the edge over the
# Metal3 plane, which the segments let the extraction see.
foreach span $source_buses {
    if {$feed eq "edge"} {
        segmented_via via2 $x0 [lindex $span 0] $x1 [lindex $span 1] 0.2
    } else {
        clamp::via via2 $x0 [lindex $span 0] $x1 [lindex $span 1] 0.2
    }
}
# Over a gate bus a drain bus's Metal2 meets only the drain strips, so with
# drain_reach its islands grow to cover both gate buses. Magic spaces the cuts
# of a via region 1.42 um or more across at 0.29 um (V2.b1, V3.b1), so that a
# region of 2.8 x 2.6 um holds 36 cuts and one of 2.8 x 4.6 um holds 60.
foreach span $drain_buses {
    lassign $span d0 d1
    set d0 [expr {$d0 - $drain_reach}]
    set d1 [expr {$d1 + $drain_reach}]
    isr::rect metal2 $x0 $d0 $x1 $d1
    islands $x0 $x1 [expr {$d0 + 0.1}] [expr {$d1 - 0.1}]
}
clamp::via via2 $n_x0 [lindex $low_bus 0] $n_x1 [lindex $low_bus 1] 0.2
islands $p_x0 $p_x1 [expr {[lindex $low_bus 0] + 0.1}] [expr {[lindex $low_bus 1] - 0.1}]

# the ntap1 ring's lower side and the rhigh's supply end up to the supply
clamp::via via1 [expr {$p_ring_x0 + 0.3}] [expr {$well_y0 + 0.45}] [expr {$p_ring_x1 - 0.3}] [expr {$well_y0 + $ring_width - 0.45}] 0.1
islands [expr {$p_ring_x0 + 0.3}] [expr {$p_ring_x1 - 0.3}] [expr {$well_y0 + 0.45}] [expr {$well_y0 + $ring_width - 0.45}]
if {$resistor eq "column"} {
    set supply_end [list $col_x0 [expr {$r_bottom - 3.0}] $col_x1 [expr {$r_bottom - 1.0}]]
} else {
    set supply_end [list [expr {$r_right + 1.0}] [expr {$r_y - 0.5}] [expr {$r_right + 3.0}] [expr {$r_y + 0.5}]]
}
clamp::via via1 {*}$supply_end 0.1
hole metal3 {*}$supply_end
clamp::stack metal2 metal4 {*}$supply_end

# the ptap1 ring's lower and upper sides down to iovss
foreach ry [list $ring_y0 [expr {$ring_y1 - $ring_width}]] {
    clamp::via via1 [expr {$ring_x0 + 0.3}] [expr {$ry + 0.3}] [expr {$ring_x1 - 0.3}] [expr {$ry + $ring_width - 0.3}] 0.1
    clamp::via via2 [expr {$ring_x0 + 0.3}] [expr {$ry + 0.3}] [expr {$ring_x1 - 0.3}] [expr {$ry + $ring_width - 0.3}] 0.1
}

# RC NODE TO THE TRIGGER
# on the resistor's lead, in the right column or beside the driver, under
# the trigger capacitor
if {$resistor eq "column"} {
    set e_x0 $col_x0
    set e_x1 $col_x1
    set e_y0 [expr {$rows_top + 1.0}]
} else {
    set e_x0 $lead_x0
    set e_x1 $lead_x1
    set e_y0 [expr {[lindex $rc_bus 0] - 4.5}]
}
set e_y1 [expr {$e_y0 + 4.0}]
if {$e_y0 < $trigger_y0 + 1.5 || $e_y1 > [lindex $rc_bus 0] - 0.5} {
    error "$cell: the RC node's stack does not fit under the trigger capacitor"
}
clamp::via via1 $e_x0 $e_y0 $e_x1 $e_y1 0.1
hole metal3 $e_x0 $e_y0 $e_x1 $e_y1
hole metal4 $e_x0 $e_y0 $e_x1 $e_y1
clamp::stack metal2 metal5 $e_x0 $e_y0 $e_x1 $e_y1

# TOP PLATES
# Each top plate reaches the column on the left with a TopMetal1 tab.
proc tab {y0 y1 tm_x1} {
    set x0 [expr {$::riser_l - 0.3}]
    set x1 [expr {$::riser_l + $::riser + 0.3}]
    isr::rect metal6 [expr {$x0 - 0.2}] $y0 $tm_x1 $y1
    isr::rect metal5 $x0 $y0 $x1 $y1
    # Magic cuts one TopVia1 (0.42 um) in a region of 0.62 um or more
    isr::rect via5 [expr {($x0 + $x1) / 2.0 - 0.5}] [expr {($y0 + $y1) / 2.0 - 0.5}] \
        [expr {($x0 + $x1) / 2.0 + 0.5}] [expr {($y0 + $y1) / 2.0 + 0.5}]
    return [list $x0 $x1]
}
set tm_x1 [expr {$mim_x0 + 2.0}]
set g_y0 [expr {$trigger_y0 + $trigger_l / 2.0}]
lassign [tab $g_y0 [expr {$g_y0 + 2.0}] $tm_x1] gx0 gx1
hole metal4 $gx0 $g_y0 $gx1 [expr {$g_y0 + 2.0}]
clamp::stack metal3 metal5 $gx0 $g_y0 $gx1 [expr {$g_y0 + 2.0}]
foreach span $couplings_l {
    set d_y0 [expr {([lindex $span 0] + [lindex $span 1]) / 2.0 - 1.0}]
    lassign [tab $d_y0 [expr {$d_y0 + 2.0}] $tm_x1] dx0 dx1
    hole metal3 $riser_l $d_y0 [expr {$riser_l + $riser}] [expr {$d_y0 + 2.0}]
    hole metal4 $riser_l $d_y0 [expr {$riser_l + $riser}] [expr {$d_y0 + 2.0}]
    clamp::stack metal2 metal5 $riser_l $d_y0 [expr {$riser_l + $riser}] [expr {$d_y0 + 2.0}]

    lappend coupling_spans $span
}

# SLOTS
# The planes are wider than the 30 um that Slt.c allows without a slit, so
# each carries 1 um openings on a grid of about 12 by 18 um over the device
# bodies, and Metal4 also in the gap inside the ntap1 ring, clear of every via.
set slot_columns [expr {int(ceil(($x1 - $x0 - 16.0) / 18.0)) + 1}]
set slot_step [expr {($x1 - $x0 - 16.0) / ($slot_columns - 1)}]
set slot_xs {}
for {set i 0} {$i < $slot_columns} {incr i} {lappend slot_xs [expr {$x0 + 8.0 + $i * $slot_step}]}

# Each coupling capacitor's bottom plate joins the supply plane over the
# buses, where the plane has no slots. A coupling over the driver finds the
# inverter's source bus there.
foreach span $coupling_spans {
    foreach bus_span [concat $source_buses $drain_buses [list $low_bus]] {
        set v0 [expr {max([lindex $bus_span 0], [lindex $span 0] + 1.0)}]
        set v1 [expr {min([lindex $bus_span 1], [lindex $span 1] - 1.0)}]
        if {$v1 - $v0 < 1.0} continue
        clamp::via via4 [expr {$mim_x0 + 2.0}] $v0 [expr {$mim_x0 + $mim_w - 1.0}] $v1 0.1
    }
}

proc slots {layer ys} {
    foreach y $ys {
        foreach x $::slot_xs {
            box [isr::um [expr {$x - 0.5}]] [isr::um [expr {$y - 0.5}]] [isr::um [expr {$x + 0.5}]] [isr::um [expr {$y + 0.5}]]
            erase $layer
        }
    }
}
set bodies $row_bodies
lappend bodies [list [expr {max($p_ya, $n_ya)}] $yt]
set ys {}
foreach body $bodies {
    lassign $body y0 y1
    set count [expr {int(ceil(($y1 - $y0) / 12.0))}]
    for {set j 1} {$j < $count} {incr j} {lappend ys [expr {$y0 + $j * ($y1 - $y0) / $count}]}
}
slots metal3 $ys
# Metal3 is already broken there by the islands of the ring's lower side
slots metal4 [concat $ys [list [expr {$well_y0 + $ring_width + $inner_gap / 2.0}]]]

# SOURCE CUTS
# Single Via2 cuts along each source strip up to the iovss plane, clear of the
# slots. They stand 0.29 um apart so that Magic extracts each on its own: at
# 0.22 um it reads a column back as one via region, joined at its middle only.
proc source_cuts {sources ya yt} {
    foreach xc $sources {
        for {set yc [expr {$ya + 0.4}]} {$yc <= $yt - 0.4} {set yc [expr {$yc + 0.48}]} {
            set clear 1
            foreach sy $::ys {
                foreach sx $::slot_xs {
                    if {abs($xc - $sx) < 0.75 && abs($yc - $sy) < 0.75} {set clear 0}
                }
            }
            if {$clear} {
                isr::rect via2 [expr {$xc - 0.1}] [expr {$yc - 0.1}] [expr {$xc + 0.1}] [expr {$yc + 0.1}]
            }
        }
    }
}
if {$source_cuts} {
    foreach sources $row_sources body $row_bodies {
        source_cuts $sources {*}$body
    }
}

# EDGE FEED
# The supply comes in on TopMetal2 from the bottom edge, runs up over the
# lower MIMs and comes down in their gap through a TopMetal1 and a Metal5
# island onto the Metal4 plane over the drain bus's islands. iovss comes in
# on Metal2, which joins the edge to the first source bus.
if {$feed eq "edge"} {
    lassign [lindex $drain_buses 0] d0 d1
    lassign $gap m0 m1
    set feed_x0 1.0
    set feed_x1 [expr {$width - 1.0}]
    isr::rect metal7 $feed_x0 0 $feed_x1 [expr {$d1 + 1.0}]

    # The TopMetal1 island stops 0.3 um under the Metal5 island, so that it
    # keeps 1.7 um from the upper coupling's top plate (TM1.b).
    set t1 [expr {$m1 - 0.3}]
    isr::rect metal5 $x0 $m0 $x1 $m1
    isr::rect metal6 $x0 $m0 $x1 $t1

    # the vias in segments of about 10 um, as along the source bus
    foreach {sx0 sx1} [segments $x0 $x1] {
        set sx0 [expr {$sx0 + 0.5}]
        set sx1 [expr {$sx1 - 0.5}]
        isr::rect via6 $sx0 $m0 $sx1 $t1
        isr::rect via5 [expr {$sx0 + 0.32}] [expr {$m0 + 0.32}] [expr {$sx1 - 0.32}] [expr {$t1 - 0.32}]
        isr::rect via4 $sx0 [expr {$d0 + 0.1}] $sx1 [expr {$d1 - 0.1}]
    }

    # TopMetal2 is wider than the 30 um that Slt.c allows without a slit,
    # and no slit may stand over a MIM (Slt.e1), so the plate carries 3 um
    # openings instead, on a grid of about 19 by 14 um below the gap.
    set columns [expr {int(ceil(($feed_x1 - $feed_x0 - 20.0) / 20.0)) + 1}]
    set step [expr {($feed_x1 - $feed_x0 - 20.0) / ($columns - 1)}]
    for {set i 0} {$i < $columns} {incr i} {
        set ox [expr {$feed_x0 + 10.0 + $i * $step}]
        foreach k {1 2 3} {
            set oy [expr {$m0 * $k / 4.0}]
            box [isr::um [expr {$ox - 1.5}]] [isr::um [expr {$oy - 1.5}]] [isr::um [expr {$ox + 1.5}]] [isr::um [expr {$oy + 1.5}]]
            erase metal7
        }
    }

    lassign [lindex $source_buses 0] s0 s1
    isr::rect metal2 $x0 0 $x1 $s1

    # Each source strip also goes up into the Metal3 plane along its length,
    # in pieces between the slot rows, so that iovss spreads from the edge
    # over the plane rather than along the source bus alone.
    lassign [lindex $row_bodies 0] ya yt
    set pieces [list [expr {$ya + 0.3}]]
    foreach y [lsort -real $ys] {
        if {$y > $ya && $y < $yt} {lappend pieces [expr {$y - 0.8}] [expr {$y + 0.8}]}
    }
    lappend pieces [expr {$yt - 0.3}]
    foreach xc [lindex $row_sources 0] {
        foreach {v0 v1} $pieces {
            isr::rect via2 [expr {$xc - 0.15}] $v0 [expr {$xc + 0.15}] $v1
        }
    }
}

# PINS
# Fed from the edge, both labels sit at the middle of the bottom edge, where
# the lane connects: under its vdd33 track on TopMetal2 and where its iovss
# return arrives on Metal2. Magic's resistance network starts at the label,
# so a label anywhere else would hide the path from the edge. Fed in the
# middle, both sit at the middle of the rows, so that no row is fed across
# more than half the planes.
if {$feed eq "edge"} {
    set mid_x [expr {$width / 2.0}]
    isr::pin $supply metal7 [expr {$mid_x - 2.0}] 0 [expr {$mid_x + 2.0}] 2.0 1 power
    isr::pin iovss metal2 [expr {$mid_x - 2.0}] 0 [expr {$mid_x + 2.0}] 2.0 2 ground
} else {
    set mid_x [expr {($x0 + $x1) / 2.0}]
    lassign [lindex $row_bodies [expr {[llength $row_bodies] / 2}]] b0 b1
    set mid_y [expr {($b0 + $b1) / 2.0}]
    isr::pin $supply metal4 [expr {$mid_x - 2.0}] [expr {$mid_y - 2.0}] [expr {$mid_x + 2.0}] [expr {$mid_y + 2.0}] 1 power
    isr::pin iovss metal3 [expr {$mid_x - 2.0}] [expr {$mid_y - 2.0}] [expr {$mid_x + 2.0}] [expr {$mid_y + 2.0}] 2 ground
}

box 0 0 [isr::um $width] [isr::um $height]
property FIXED_BBOX [box values]
property LEFclass BLOCK

# OUTPUT
isr::write_views $cell $out_dir $taps
puts "$cell [format %.3f $width] x [format %.3f $height] um, [expr [join $rows +]] fingers of $finger um, rhigh $r_length um"
puts "$cell MIM w $mim_w um, trigger l $trigger_l um ([format %.2f [expr {$trigger_c * 1e12}]] pF), couplings l [lrepeat $couplings [expr {$couplings ? $each : 0}]] um"
quit -noprompt
