namespace eval clamp {
    # device types, gate pitch rules and strip widths of each kind of FET
    variable kinds {
        hvn {gate hvnmos diff hvndiff contact hvndiffc well 0 head 0.45 metal 0.5 metal2 0.5 tie hvptap tiec hvptapc}
        hvp {gate hvpmos diff hvpdiff contact hvpdiffc well 1 head 0.45 metal 0.5 metal2 0.5}
        lvn {gate nmos diff ndiff contact ndiffc well 0 head 0.30 metal 0.30 metal2 0.28 tie ptap tiec ptapc}
        lvp {gate pmos diff pdiff contact pdiffc well 1 head 0.30 metal 0.30 metal2 0.28}
    }
    # Cont 0.16 at 0.11 from the gate, Activ 0.07 past the outer contact
    variable sd_inner 0.38
    variable sd_outer 0.34
    # a tie column's Activ, and its space to a row's Activ: Magic grows the
    # tie's pSD by 0.03 um, which leaves pSD.d's 0.18 um with margin
    variable tie_width 0.3
    variable tie_gap 0.3
}

proc clamp::kind {kind key} {
    variable kinds
    if {![dict exists $kinds $kind]} {error "clamp: unknown FET kind '$kind'"}
    return [dict get $kinds $kind $key]
}

# A span with its ends swapped when the row is flipped about y = pivot.
proc clamp::span {y0 y1 flip pivot} {
    if {!$flip} {return [list $y0 $y1]}
    return [list [expr {2 * $pivot - $y1}] [expr {2 * $pivot - $y0}]]
}

# FET ROW
# nf fingers of width w and length l, with their Activ from x0 and from ya to
# ya + w. The gates are contacted at the head end only (the top, or the
# bottom when flip is set), where a Metal1 gate bus of height gate_bus joins
# them. Source strips (even) run on Metal1 and Metal2 past the foot to
# source_to; drain strips (odd) run on Metal2 across the gate bus to drain_to.
# Returns the x extent of the Activ and the centres of the source strips.
proc clamp::fet_row {kind x0 ya nf w l flip gate_bus source_to drain_to} {
    variable sd_inner
    variable sd_outer
    if {$nf < 2 || $nf % 2} {error "clamp: a row needs an even number of fingers, not $nf"}
    set gate [kind $kind gate]
    set diff [kind $kind diff]
    set contact [kind $kind contact]
    set head [kind $kind head]
    set metal [kind $kind metal]
    set metal2 [kind $kind metal2]
    set pitch [expr {$l + $sd_inner}]
    set x1 [expr {$x0 + [row_length $nf $l]}]
    set yt [expr {$ya + $w}]
    set pivot [expr {$ya + $w / 2.0}]

    isr::rect $diff $x0 $ya $x1 $yt
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x0 + $sd_outer + $i * $pitch}]
        set xc [expr {$xg + $l / 2.0}]
        isr::rect $gate $xg $ya [expr {$xg + $l}] $yt
        lassign [span [expr {$ya - 0.18}] $ya $flip $pivot] f0 f1
        isr::rect poly $xg $f0 [expr {$xg + $l}] $f1
        lassign [span $yt [expr {$yt + 0.07}] $flip $pivot] n0 n1
        isr::rect poly $xg $n0 [expr {$xg + $l}] $n1
        lassign [span [expr {$yt + 0.07}] [expr {$yt + 0.37}] $flip $pivot] h0 h1
        # a gate longer than the head keeps its full length to the end cap (Gat.c)
        set reach [expr {max($head, $l) / 2.0}]
        isr::rect poly [expr {$xc - $reach}] $h0 [expr {$xc + $reach}] $h1
        set cw [expr {$head > 0.4 ? 0.23 : 0.16}]
        lassign [span [expr {$yt + 0.14}] [expr {$yt + 0.30}] $flip $pivot] c0 c1
        isr::rect polycont [expr {$xc - $cw / 2.0}] $c0 [expr {$xc + $cw / 2.0}] $c1
    }

    # gate bus
    lassign [span [expr {$yt + 0.14}] [expr {$yt + 0.14 + $gate_bus}] $flip $pivot] g0 g1
    isr::rect metal1 $x0 $g0 $x1 $g1

    # source and drain strips
    set sources {}
    for {set j 0} {$j <= $nf} {incr j} {
        if {$j == 0} {
            set xc [expr {$x0 + 0.15}]
        } elseif {$j == $nf} {
            set xc [expr {$x1 - 0.15}]
        } else {
            set xc [expr {$x0 + $sd_outer + $j * $pitch - $sd_inner / 2.0}]
        }
        set c0 [expr {$ya + 0.07}]
        set c1 [expr {$yt - 0.07}]
        isr::rect $contact [expr {$xc - 0.08}] $c0 [expr {$xc + 0.08}] $c1
        set m0 [expr {max($x0, $xc - $metal / 2.0)}]
        set m1 [expr {min($x1, $xc + $metal / 2.0)}]
        set n0 [expr {$xc - $metal2 / 2.0}]
        set n1 [expr {$xc + $metal2 / 2.0}]
        if {$j % 2 == 0} {
            lappend sources $xc
            set s0 [expr {$flip ? $c0 : $source_to}]
            set s1 [expr {$flip ? $source_to : $c1}]
            isr::rect metal1 $m0 $s0 $m1 $s1
            isr::rect metal2 $n0 $s0 $n1 $s1
        } else {
            isr::rect metal1 $m0 $c0 $m1 $c1
            set d0 [expr {$flip ? $drain_to : $c0}]
            set d1 [expr {$flip ? $c1 : $drain_to}]
            isr::rect metal2 $n0 $d0 $n1 $d1
        }
        isr::rect via1 [expr {$xc - 0.1}] [expr {$c0 + 0.05}] [expr {$xc + 0.1}] [expr {$c1 - 0.05}]
    }
    return [list $x0 $x1 $sources]
}

proc clamp::row_length {nf l} {
    variable sd_inner
    variable sd_outer
    expr {2 * $sd_outer + $nf * $l + ($nf - 1) * $sd_inner}
}

# TIED ROWS
# A long NMOS row is split into segments of at most seg_max fingers with a
# substrate tie column between neighbours, because the kit's LU.b bounds
# every part of N+Activ to 20 um from a tie. Each segment has an even count,
# so a source strip ends it on both sides. The fingers are shared as evenly
# as even counts allow.
proc clamp::segments {nf seg_max} {
    if {$nf < 2 || $nf % 2} {error "clamp: a row needs an even number of fingers, not $nf"}
    if {$seg_max < 2} {error "clamp: a segment of at most $seg_max fingers holds no pair"}
    set pairs [expr {$nf / 2}]
    set per [expr {$seg_max / 2}]
    set count [expr {($pairs + $per - 1) / $per}]
    set counts {}
    for {set i 0} {$i < $count} {incr i} {
        lappend counts [expr {2 * ($pairs / $count + ($i < $pairs % $count))}]
    }
    return $counts
}

proc clamp::tied_length {nf seg_max l} {
    variable tie_width
    variable tie_gap
    set counts [segments $nf $seg_max]
    set total [expr {([llength $counts] - 1) * ($tie_width + 2 * $tie_gap)}]
    foreach n $counts {set total [expr {$total + [row_length $n $l]}]}
    return $total
}

# A tie column of the n kind's tie from ya to yt, its Activ from x0, and its
# Metal1 from m0 to m1. The Metal1 stays 0.3 um wide and apart from the
# source strips beside it: joined to them it would be a wide line, which
# M1.e holds 0.22 um from the drain strips.
proc clamp::tie_column {kind x0 ya yt m0 m1} {
    variable tie_width
    set xc [expr {$x0 + $tie_width / 2.0}]
    isr::rect [kind $kind tie] $x0 $ya [expr {$x0 + $tie_width}] $yt
    isr::rect [kind $kind tiec] [expr {$xc - 0.08}] [expr {$ya + 0.07}] [expr {$xc + 0.08}] [expr {$yt - 0.07}]
    isr::rect metal1 [expr {$xc - 0.15}] $m0 [expr {$xc + 0.15}] $m1
}

# The row as fet_row draws it, in segments with tie columns. Returns the
# x extent of its Activ, the centres of its source strips and those of its
# tie columns.
proc clamp::tied_row {kind x0 ya nf seg_max w l flip gate_bus source_to drain_to} {
    variable tie_width
    variable tie_gap
    set yt [expr {$ya + $w}]
    if {$flip} {
        set m0 [expr {$ya + 0.07}]
        set m1 $source_to
    } else {
        set m0 $source_to
        set m1 [expr {$yt - 0.07}]
    }
    set counts [segments $nf $seg_max]
    set last [expr {[llength $counts] - 1}]
    set x $x0
    set sources {}
    set ties {}
    for {set index 0} {$index <= $last} {incr index} {
        set n [lindex $counts $index]
        lassign [fet_row $kind $x $ya $n $w $l $flip $gate_bus $source_to $drain_to] sx0 sx1 strips
        lappend sources {*}$strips
        if {$index == $last} {return [list $x0 $sx1 $sources $ties]}

        tie_column $kind [expr {$sx1 + $tie_gap}] $ya $yt $m0 $m1
        lappend ties [expr {$sx1 + $tie_gap + $tie_width / 2.0}]
        set x [expr {$sx1 + 2 * $tie_gap + $tie_width}]
    }
}

# VIA ARRAYS
# A via region inset by 'inset' from the box on both metals it joins.
proc clamp::via {layer x0 y0 x1 y1 {inset 0.1}} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
        via4 {metal4 metal5} via5 {metal5 metal6}}
    if {![dict exists $metals $layer]} {error "clamp: unknown via '$layer'"}
    foreach metal [dict get $metals $layer] {isr::rect $metal $x0 $y0 $x1 $y1}
    isr::rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
}

# A stack of vias from one metal to another over the same box.
proc clamp::stack {from to x0 y0 x1 y1} {
    set order {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6}
    set i0 [lsearch $order $from]
    set i1 [lsearch $order $to]
    if {$i0 < 0 || $i1 < 0 || $i1 <= $i0} {error "clamp: no stack from $from to $to"}
    for {set i [expr {$i0 + 1}]} {$i < $i1} {incr i 2} {
        via [lindex $order $i] $x0 $y0 $x1 $y1 0.1
    }
}

# MIM CAPACITOR
# A cap_cmim of w x l with its Metal5 bottom plate 0.6 um larger on each side
# and its TopMetal1 top plate over the contact region.
proc clamp::mim {x0 y0 w l} {
    set area [expr {$w * $l}]
    if {$area > 5625.0} {error "clamp: a MIM of $area um2 is over the 5625 um2 of MIM.g"}
    isr::rect metal5 $x0 $y0 [expr {$x0 + $w + 1.2}] [expr {$y0 + $l + 1.2}]
    isr::rect mimcap [expr {$x0 + 0.6}] [expr {$y0 + 0.6}] [expr {$x0 + 0.6 + $w}] [expr {$y0 + 0.6 + $l}]
    isr::rect mimcapcontact [expr {$x0 + 0.8}] [expr {$y0 + 0.8}] [expr {$x0 + 0.4 + $w}] [expr {$y0 + 0.4 + $l}]
    isr::rect metal6 [expr {$x0 + 0.8}] [expr {$y0 + 0.8}] [expr {$x0 + 0.4 + $w}] [expr {$y0 + 0.4 + $l}]
}
