source [file join [file dirname [info script]] spice.tcl]

set template [spice::read_text [file join $spice::here pair.cir]]
set commons {}
for {set step 20} {$step <= 120} {incr step} {
    lappend commons [format %.2f [expr {$step / 100.0}]]
}

foreach {corner vdd33 temperature} {tt 3.3 25 ss 3.0 125} {
    set text [string map [list @CORNER@ $corner @VDD33@ $vdd33 @TEMP@ $temperature @COMMONS@ $commons] $template]
    spice::run pair_$corner $text

    set gain [dict create]
    set tail [dict create]
    foreach line [split [spice::read_text [file join $spice::run pair_$corner.log]] \n] {
        if {[regexp {^(gain|tail) (\S+) (\S+)$} $line -> kind common value]} {
            dict set $kind $common $value
        }
    }
    if {[dict size $gain] != [llength $commons]} {
        error "pair_$corner: [dict size $gain] of [llength $commons] points"
    }

    foreach common {0.20 0.50 0.71 0.80 1.20} {
        puts "pair_${corner}_gain_at_${common}_v = [format %.3f [dict get $gain $common]]"
    }
    puts "pair_${corner}_tail_at_0.20_v_na = [format %.3g [expr {[dict get $tail 0.20] * 1e3}]]"
    puts "pair_${corner}_tail_at_1.20_v_ua = [format %.1f [dict get $tail 1.20]]"

    set below ""
    set crossing none
    dict for {common value} $gain {
        if {$value >= 1.0 && $below ne ""} {
            lassign $below low low_gain
            set crossing [format %.3f [expr {$low + ($common - $low) * (1.0 - $low_gain) / ($value - $low_gain)}]]
            break
        }
        set below [list $common $value]
    }
    puts "pair_${corner}_unity_gain_common_v = $crossing"
}
