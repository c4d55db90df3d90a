set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root study budget lib.tcl]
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

# A first argument --out FILE writes the table there instead of
# results.txt, and further arguments name the variants to run.
set out [file join $root study budget results.txt]
if {[lindex $argv 0] eq "--out"} {
    set out [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
if {[llength $argv]} {
    foreach name $argv {
        if {![dict exists $variants $name]} {error "sweep: no variant $name"}
    }
    set variants [dict filter $variants key {*}$argv]
}

# The two textbook zaps whose current returns through the hv clamp
set cases {iovss_pos_textbook vdd33_neg_textbook}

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

# RUNS
# One chain bench per variant and resistance, each in its own folder, three
# at a time with two ngspice runs each.
file mkdir $run
set five [budget::five_up $netlist [file join $run five_up.spice]]
set netlists [dict create 0,240 $netlist 1,240 $five]
dict for {name variant} $variants {
    lassign $variant flags fifth fingers
    if {![dict exists $netlists $fifth,$fingers]} {
        dict set netlists $fifth,$fingers [budget::swap_clamp [expr {$fifth ? $five : $netlist}] [wide_clamp $fingers] \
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

set channel [open $out w]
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
        set row [list $name $ohms [budget::figure $text gate_peak_v] [budget::figure $text pad_peak_v] [budget::figure $text reverse_ma]]
        puts $channel [join $row " "]
        lappend gates $ohms [lindex $row 2]
        lappend reverses $ohms [expr {max([lindex $row 4], 1e-9)}]
    }
    lappend summary "$name: gate at 5.3 V at [budget::crossing $gates 5.3 0] mohm, reverse at 1 mA at [budget::crossing $reverses 1.0 1] mohm"
}
foreach line $summary {puts $channel "# $line"}
close $channel
puts [join $summary \n]
