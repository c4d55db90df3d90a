set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set run [file join $root study budget run]

# INPUTS
# The chain's ss netlist and header as signoff hands them to the bench:
# signoff sim signoff/isr.toml chain --corner ss
set sim [file join $root build signoff isr.sim.chain spec chain ss]
set header [file join $sim header.spice]
set netlist [file join $sim cells.spice]
foreach path [list $header $netlist] {
    if {![file readable $path]} {error "sweep: no $path; run signoff sim signoff/isr.toml chain --corner ss first"}
}

# VARIANTS
# name: chain flags, whether isr_esd_dual gains a fifth up diode, and the hv
# clamp's finger count where it is drawn wider than the library's 240
set variants {
    drawn       {{} 0 240}
    quiet       {{--quiet 1} 0 240}
    five_up     {{} 1 240}
    five_quiet  {{--quiet 1} 1 240}
    wide        {{} 0 300}
    wide_quiet  {{--quiet 1} 0 300}
    stand_10000 {{--clamp 10000} 0 240}
    stand_15000 {{--clamp 15000} 0 240}
}
set series {0 0.01 0.02 0.03 0.04 0.05 0.06 0.08 0.1 0.15 0.2}
if {[llength $argv]} {set variants [dict filter $variants key {*}$argv]}

# The two textbook zaps whose current returns through the hv clamp
set cases {iovss_pos_textbook vdd33_neg_textbook}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "sweep: no $name in\n$text"
    }
    return $value
}

# A fifth up diode as a copy of XD4 with its own straps to pad and vdd33 of
# XD4's resistance and its guard on XD4's. No such cell is drawn: four up
# diodes fill the 80 um width, so this is the study's estimate.
proc five_up {netlist path} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    set added 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+isr_esd_dual\M} $line]} {set inside 1}
        if {$inside && [regexp -nocase {^XD4\s+(\S+)\s+(\S+)\s+(\S+)\s+diodevdd_4kv} $line -> vdd pad vss]} {
            lappend lines $line "XD8 vdd33_xd8_vdd pad_xd8_pad $vss diodevdd_4kv"
            continue
        }
        if {$inside && [regexp -nocase {^R\S+\s+pad\s+pad_xd4_pad\s+(\S+)} $line -> ohms]} {
            lappend lines $line "Rfive_pad pad pad_xd8_pad $ohms"
            incr added
            continue
        }
        if {$inside && [regexp -nocase {^R\S+\s+vdd33\s+vdd33_xd4_vdd\s+(\S+)} $line -> ohms]} {
            lappend lines $line "Rfive_vdd33 vdd33 vdd33_xd8_vdd $ohms"
            incr added
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {set inside 0}
        lappend lines $line
    }
    if {$added != 2} {error "sweep: XD4's straps to pad and vdd33 not found in $netlist"}
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

# The hv clamp drawn with more fingers by the library's generator, its
# schematic given the trigger that the generator prints, and extracted with
# resistance by signoff as the library's own.
proc wide_clamp {fingers} {
    set folder [file join $::run clamp_$fingers]
    file mkdir $folder
    exec env ISR_HV_FINGERS=$fingers make -C $::root BUILD=study/budget/run/clamp_$fingers \
        study/budget/run/clamp_$fingers/gds/isr_clamp_rc_hv.gds > [file join $folder make.txt] 2>@1
    set channel [open [file join $folder log magic_isr_clamp_rc_hv.txt]]
    set text [read $channel]
    close $channel
    if {![regexp {rhigh ([0-9.]+) um} $text -> length] || ![regexp {MIM w ([0-9.]+) um, trigger l ([0-9.]+) um} $text -> width trigger]} {
        error "sweep: the generator printed no trigger for $fingers fingers"
    }
    set channel [open [file join $::root build xschem isr_clamp_rc_hv.spice]]
    set text [read $channel]
    close $channel
    set count 0
    incr count [regsub -line {^(XR1 .* rhigh .*)l=\S+} $text "\\1l=${length}e-6" text]
    incr count [regsub -line {^(XC1 .* cap_cmim )w=\S+ l=\S+} $text "\\1w=${width}e-6 l=${trigger}e-6" text]
    incr count [regsub -line {^(XM3 .* sg13_hv_nmos )w=\S+ (l=\S+) ng=\S+} $text "\\1w=[expr {$fingers * 50}]e-6 \\2 ng=$fingers" text]
    if {$count != 3} {error "sweep: the hv clamp's schematic netlist has no XR1, XC1 or XM3 to change"}
    set channel [open [file join $folder isr_clamp_rc_hv.spice] w]
    puts -nonewline $channel $text
    close $channel
    exec signoff extract [file join $::root study budget clamp.toml] -D fingers=$fingers \
        --out [file join $folder extract] --to [file join $folder net] isr_clamp_rc_hv > [file join $folder extract.txt] 2>@1
    return [file join $folder net isr_clamp_rc_hv.spice]
}

# The chain's cells with isr_clamp_rc_hv swapped for another extraction
proc swap_clamp {netlist clamp path} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regsub -nocase {\n\.subckt isr_clamp_rc_hv .*?\n\.ends[^\n]*} $text "" text]} {
        error "sweep: no isr_clamp_rc_hv in $netlist"
    }
    set channel [open $clamp]
    append text \n [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# RUNS
# One chain bench per variant and resistance, each in its own folder, three
# at a time with two ngspice runs each.
file mkdir $run
set five [five_up $netlist [file join $run five_up.spice]]
set netlists [dict create 0,240 $netlist 1,240 $five]
dict for {name variant} $variants {
    lassign $variant flags fifth fingers
    if {![dict exists $netlists $fifth,$fingers]} {
        dict set netlists $fifth,$fingers [swap_clamp [expr {$fifth ? $five : $netlist}] [wide_clamp $fingers] \
            [file join $run cells_${fifth}_$fingers.spice]]
    }
}
set jobs {}
dict for {name variant} $variants {
    lassign $variant flags fifth fingers
    foreach ohms $series {
        set extra [expr {$ohms == 0 ? {} : [list --series $ohms]}]
        if {$ohms == 0 && [lsearch $flags --quiet] >= 0} {set extra [list --series 1e-6]}
        set key ${name}_$ohms
        lappend jobs $key [list env ISR_JOBS=2 tclsh [file join $root benches chain.tcl] {*}$flags {*}$extra \
            --header $header --netlist [dict get $netlists $fifth,$fingers] --only $cases \
            --config [file join $root study budget no_rows.toml] --dir [file join $run $key] \
            > [file join $run $key.txt] 2>@1]
    }
}
set running {}
while {[llength $jobs] || [llength $running]} {
    while {[llength $running] < 3 && [llength $jobs]} {
        set jobs [lassign $jobs key command]
        lappend running [list $key [exec {*}$command &]]
    }
    after 1000
    set running [lmap job $running {
        if {[catch {exec kill -0 [lindex $job 1]}]} continue
        set job
    }]
}

# CROSSINGS
# Where a figure first reaches its bound over the resistances, linear in the
# gate and in the logarithm of the reverse current.
proc crossing {points bound logarithmic} {
    set previous {}
    foreach {ohms value} $points {
        if {$value >= $bound} {
            if {![llength $previous]} {return 0}
            lassign $previous low below
            if {$logarithmic} {
                set share [expr {(log($bound) - log($below)) / (log($value) - log($below))}]
            } else {
                set share [expr {($bound - $below) / ($value - $below)}]
            }
            return [format %.1f [expr {($low + $share * ($ohms - $low)) * 1e3}]]
        }
        set previous [list $ohms $value]
    }
    return "over [format %.0f [expr {[lindex $points end-1] * 1e3}]]"
}

set channel [open [file join $root study budget results.txt] w]
puts $channel "# generated by study/budget/sweep.tcl: variant, series ohm in vdd33 between the protection and the hv clamp, then gate_peak_v pad_peak_v reverse_ma at ss over $cases"
set summary {}
dict for {name variant} $variants {
    set gates {}
    set reverses {}
    foreach ohms $series {
        set path [file join $run ${name}_$ohms.txt]
        set log [open $path]
        set text [read $log]
        close $log
        set row [list $name $ohms [figure $text gate_peak_v] [figure $text pad_peak_v] [figure $text reverse_ma]]
        puts $channel [join $row " "]
        lappend gates $ohms [lindex $row 2]
        lappend reverses $ohms [expr {max([lindex $row 4], 1e-9)}]
    }
    lappend summary "$name: gate at 5.3 V at [crossing $gates 5.3 0] mohm, reverse at 1 mA at [crossing $reverses 1.0 1] mohm"
}
foreach line $summary {puts $channel "# $line"}
close $channel
puts [join $summary \n]
