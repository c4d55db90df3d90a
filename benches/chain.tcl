set here [file dirname [file normalize [info script]]]
source [file join $here lib pulse.tcl]
source [file join $here lib netlist.tcl]
source [file join $here lib options.tcl]
source [file join $here lib wiring.tcl]
source [file join $here lib fixtures.tcl]
source [file join $here lib recheck.tcl]

namespace eval chain {
    variable references {iovss vdd33}
    variable polarities {pos neg}
    variable networks {textbook fig21}
}

# OPTIONS
# Defaults come from signoff's environment; the study passes its own files.
# Without --clamp the chain uses the netlist's isr_clamp_rc_hv; --clamp WIDTH
# draws the stand-in of that width in um in the deck instead. --series OHM
# puts a resistor into vdd33 between the protection and the clamp, for the
# loop budget, and --quiet 1 moves the secondary stage's and the receiver's
# vdd33 to the clamp's side of it.
proc chain::options {argv} {
    set esd [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_esd.lib]
    set options [options::parse chain $argv \
        [dict create esd $esd steps "" only "" clamp "" series "" quiet 0 config $recheck::config] {} {esd config}]
    if {[dict get $options quiet] ni {0 1}} {
        error "chain: --quiet takes 0 or 1, not '[dict get $options quiet]'"
    }
    if {[dict get $options quiet] && [dict get $options series] eq ""} {
        error "chain: --quiet 1 needs a --series resistance"
    }
    if {[dict get $options clamp] ne ""} {
        pulse::number [dict get $options clamp]
    }
    set series [dict get $options series]
    if {$series ne "" && (![string is double -strict $series] || $series <= 0 || !($series < Inf))} {
        error "chain: a series resistance of '$series' ohm is not a number above 0"
    }
    dict set options wiring [wiring::prepare $options]
    return $options
}

# CIRCUIT
# The ESD junctions of the chain: {label vector} for each diode element of
# each kit ESD device in isr_esd_dual and isr_esd_sec.
proc chain::junctions {cells kit} {
    set found {}
    foreach {cell top} {isr_esd_dual xdual isr_esd_sec xsec} {
        set devices 0
        foreach instance [netlist::instances $cells $cell] {
            lassign $instance name model
            if {![regexp {^diodev(dd|ss)_[24]kv$} $model]} continue
            if {![dict exists $kit $model]} {error "chain: $model is not in the kit's ESD models"}
            incr devices
            foreach diode [netlist::diodes $kit $model] {
                lappend found "$cell/$name/$diode" "@d.$top.$name.$diode"
            }
        }
        if {!$devices} {error "chain: $cell holds no kit ESD device"}
    }
    return $found
}

# The vdd33 clamp on node: {description lines}. An empty width takes the
# netlist's isr_clamp_rc_hv, a width the stand-in.
proc chain::clamp {cells width {node vdd33}} {
    if {$width ne ""} {
        return [list "stand-in of $width um in the deck" [fixture::clamp_hv $node iovss $width]]
    }
    if {![dict exists $cells isr_clamp_rc_hv]} {
        error "chain: the netlist holds no isr_clamp_rc_hv, and no --clamp WIDTH was given for the stand-in"
    }
    return [list "isr_clamp_rc_hv from the netlist" \
        [netlist::instance $cells isr_clamp_rc_hv xclamp [list vdd33 $node iovss iovss]]]
}

proc chain::body {cells clamp reference polarity network {series ""} {quiet 0}} {
    set node vdd33
    set loop {}
    if {$series ne ""} {
        set node clamp_vdd33
        set loop [list "Rloop vdd33 clamp_vdd33 $series"]
    }
    set supply [expr {$quiet ? $node : "vdd33"}]
    set lines [list \
        [netlist::instance $cells isr_esd_dual xdual {pad pad vdd33 vdd33 iovss iovss}] \
        [netlist::instance $cells isr_esd_sec xsec [list pad pad gate gate vdd33 $supply iovss iovss]] \
        {*}$loop [lindex [clamp $cells $clamp $node] 1] \
        [fixture::rx_input gate rx_ref $supply iovss 0] \
        "* the other input, unzapped, held between the rails" \
        "Rrefh $supply rx_ref 100e3" \
        "Rrefl rx_ref iovss 100e3" \
        "Vref $reference 0 0" \
        [pulse::source $network $polarity pad 0]]
    return [join $lines \n]
}

# Figures of one run, each the largest over time: gate-oxide voltages, the
# pad, and the conduction current of each junction in reverse (id less its
# capacitive part).
proc chain::measures {junctions} {
    set saves {v(pad) v(gate) v(rx_ref) v(vdd33) v(iovss)}
    set lets {}
    set oxide {}
    foreach {label a b} [fixture::oxide_pairs gate rx_ref iovss] {
        lappend saves v($b)
        lappend lets ox_[string tolower $label] "abs(v($a) - v($b))"
        lappend oxide ox_[string tolower $label]
    }
    lappend lets pad_abs "abs(v(pad))" riso_abs "abs(v(pad) - v(gate))"
    set reverse {}
    set index 0
    foreach {label vector} $junctions {
        lappend saves "$vector\[id\]" "$vector\[capcur\]"
        lappend lets rev_$index "-1 * ($vector\[id\] - $vector\[capcur\])"
        lappend reverse rev_$index
        incr index
    }
    return [list [lsort -unique $saves] $lets $oxide $reverse]
}

proc chain::deck {options cells case reference polarity network saves lets method steps} {
    return [pulse::deck "* chain: $case" \
        [list [dict get $options header] [dict get $options wiring path]] \
        [body $cells [dict get $options clamp] $reference $polarity $network [dict get $options series] \
            [dict get $options quiet]] \
        $saves $lets $method $steps]
}

# RUN
proc chain::main {argv} {
    variable references
    variable polarities
    variable networks
    set options [options $argv]
    set cells [netlist::read [dict get $options netlist]]
    set clamp [lindex [clamp $cells [dict get $options clamp]] 0]
    set kit [netlist::read [dict get $options esd]]
    set junctions [junctions $cells $kit]
    lassign [measures $junctions] saves lets oxide reverse
    set names [concat $oxide pad_abs riso_abs $reverse]

    set cases [dict create]
    foreach reference $references {
        foreach polarity $polarities {
            foreach network $networks {
                set case ${reference}_${polarity}_$network
                if {[dict get $options only] ne "" && $case ni [dict get $options only]} continue
                set folder [file join [dict get $options dir] $case]
                dict set cases $case [list $folder \
                    [list chain::deck $options $cells $case $reference $polarity $network $saves $lets] \
                    $names]
            }
        }
    }
    if {![dict size $cases]} {error "chain: no case selected"}

    set rows [recheck::bench_rows [recheck::limits [dict get $options config]] chain]
    set results [pulse::ladder $cases [pulse::cores] [dict get $options steps]]
    puts stdout "vdd33 clamp: $clamp"
    if {[dict get $options series] ne ""} {
        puts stdout "vdd33 loop: [dict get $options series] ohm between the protection and the clamp"
        if {[dict get $options quiet]} {
            puts stdout "the secondary stage and the receiver take vdd33 on the clamp's side"
        }
    }
    puts stdout [wiring::describe [dict get $options wiring]]
    set code [report stdout $results $oxide $reverse $junctions]
    recheck::run stdout $rows $cases $results [list chain::figures $oxide $reverse] \
        [pulse::cores] [dict get $options steps]
    return $code
}

# The printed figures for the worst-case check: name -> {value cases each}.
proc chain::figures {oxide reverse results} {
    set figures [dict create]
    foreach {name names scale} [list gate_peak_v $oxide 1 pad_peak_v pad_abs 1 reverse_ma $reverse 1e3] {
        set each {}
        dict for {key result} $results {
            lassign $result verdict rung values
            if {$verdict ne "ok"} continue
            lappend each $key [expr {[lindex [pulse::worst [dict create $key $result] $names] 0] * $scale}]
        }
        if {![llength $each]} {
            dict set figures $name [dict create value "" cases {} each {}]
            continue
        }
        lassign [pulse::worst $results $names] value key
        dict set figures $name [dict create value [expr {$value * $scale}] cases [list $key] each $each]
    }
    return $figures
}

# REPORT
proc chain::report {out results oxide reverse junctions} {
    puts $out [format "%-24s %-11s %12s %-10s %10s %12s" case method gate_peak_v device pad_peak_v reverse_ma]
    set misses {}
    foreach key [lsort [dict keys $results]] {
        lassign [dict get $results $key] verdict method values
        if {$verdict ne "ok"} {
            lappend misses $key
            puts $out [format "%-24s %-11s missed: %s" $key - [join $values "; "]]
            continue
        }
        lassign [pulse::worst [dict create $key [list ok $method $values]] $oxide] gate - - device
        lassign [pulse::worst [dict create $key [list ok $method $values]] $reverse] current
        puts $out [format "%-24s %-11s %12.4f %-10s %10.4f %12.6f" $key $method $gate \
            [string range $device 3 end] [dict get $values pad_abs] [expr {$current * 1e3}]]
    }

    if {[llength $misses] == [dict size $results]} {
        puts $out "every case missed"
        return 1
    }
    lassign [pulse::worst $results $oxide] gate gate_case gate_method gate_device
    lassign [pulse::worst $results pad_abs] pad pad_case pad_method
    lassign [pulse::worst $results riso_abs] riso riso_case riso_method
    lassign [pulse::worst $results $reverse] current current_case current_method current_name
    set junction [lindex $junctions [expr {2 * [string range $current_name 4 end]}]]

    puts $out "gate_peak_v = [format %.4f $gate]"
    puts $out "pad_peak_v = [format %.4f $pad]"
    puts $out "reverse_ma = [format %.6f [expr {$current * 1e3}]]"
    puts $out "gate_peak_v from $gate_case ($gate_method), device [string range $gate_device 3 end]"
    puts $out "pad_peak_v from $pad_case ($pad_method)"
    puts $out "reverse_ma from $current_case ($current_method), junction $junction"
    puts $out "isolation resistor: [format %.3f $riso] V across it at most, in $riso_case ($riso_method)"
    puts $out "not checked: snapback, second breakdown and It2 are outside the device models"
    if {[llength $misses]} {
        puts $out "listed misses (every solver failed): [join $misses {, }]"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {chain::main $argv} code]} {
        puts stderr $code
        exit 2
    }
    exit $code
}
