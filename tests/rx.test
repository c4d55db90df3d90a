package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches rx.tcl]
source [file join $root benches lib corners.tcl]
source [file join $root tests lib solvers.tcl]
set work [file join $root build tests rx]
file delete -force $work
file mkdir $work
set header [corners::header [file join $work header.spice] tt]
set cases [file join $root tests cases]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_case {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The bench as signoff runs it: {exit output}.
proc bench {environment args} {
    set code [catch {exec env {*}$environment tclsh [file join $::root benches rx.tcl] {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list $code $output]
}

proc within {value reference share} {
    set ratio [expr {$value / $reference}]
    expr {abs($ratio - 1) < $share ? 1 : "ratio [format %.3f $ratio]"}
}

proc figure_of {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {error "no $name in the output"}
    return $value
}

proc signoff_environment {dir} {
    list SIGNOFF_HEADER=$::header SIGNOFF_NETLIST=$::schematic SIGNOFF_DIR=[file join $::work $dir] \
        SIGNOFF_VDD=1.2 SIGNOFF_VDD33=3.3 ISR_JOBS=4
}

# Both schematic cells in one file, as signoff hands the extracted ones.
set schematic [write_case cells.spice [join [list [read_file [file join $root build xschem isr_rx_lvds.spice]] \
    [read_file [file join $root build xschem isr_bias.spice]]] \n]]

lassign [bench [signoff_environment signoff]] signoff_code signoff_output

# HAND CHECKS
test rx-1 {the fast delay at tt against a run at a tenth of the largest time step} -body {
    set options [rx::options [list --header $header --netlist $schematic --dir [file join $work fine] \
        --vdd 1.2 --vdd33 3.3]]
    set coarse $rx::tmax
    set rx::tmax [expr {$coarse / 10}]
    try {
        set fine [dict get [rx::delays $options [rx::read_cells $options] [file join $work fine] fast] fast]
    } finally {
        set rx::tmax $coarse
    }
    if {[lindex $fine 0] eq ""} {error "no fine delay: [lindex $fine 1]"}
    set ::fine_ps [expr {[lindex $fine 0] * 1e12}]
    within [figure_of $signoff_output delay_ps] $::fine_ps 0.03
} -result 1

test rx-2 {the same check refuses twice and half the delay} -body {
    set delay [figure_of $signoff_output delay_ps]
    list [string match ratio* [within [expr {2 * $delay}] $::fine_ps 0.03]] \
        [string match ratio* [within [expr {$delay / 2}] $::fine_ps 0.03]]
} -result {1 1}

# The input pair alone: XMN1 and XMP1 at the receiver's operating point, each
# terminal but the gate held by a source. With inp high, as cin_ff is taken,
# they gave 80.0 fF against the receiver's 85.3 fF (ratio 1.066) when the
# bound of 15% was set, where ntail moves by 0.38 V of inp's 0.5 V and b1
# and a1 by 0.26 and 0.17 V. The PMOS pair has since doubled, and the ratio
# is over the bound. Balanced, the tails stand still but the drains still
# move; both cases stand in tests/misses, and rx-3c drives the terminals as
# they move.
proc operating_point {inp inn} {
    set options [rx::options [list --header $::header --netlist $::schematic --dir [file join $::work op] \
        --vdd 1.2 --vdd33 3.3]]
    set cells [rx::read_cells $options]
    set nodes {ntail ptail b1 a1}
    set lines [list "* rx: operating point" ".include $::header" ".include $::schematic" \
        [rx::body $options $cells [list "Vinp inp 0 dc $inp ac 0.5 0" "Vinn inn 0 dc $inn ac 0.5 180"]] \
        ".control" "set num_threads=1" "stop after $pulse::step_limit" "op"]
    foreach node $nodes {lappend lines "let v_$node = v(xrx.$node)" "echo \"v_$node = \$&v_$node\""}
    lappend lines "ac lin 1 1e9 1e9"
    foreach node $nodes {
        lappend lines "let m_$node = mag(v(xrx.$node)) / 0.5" "echo \"m_$node = \$&m_$node\"" \
            "let p_$node = 180 / pi * ph(v(xrx.$node))" "echo \"p_$node = \$&p_$node\""
    }
    lappend lines "quit" ".endc" ".end"
    lassign [rx::run_one [file join $::work op] op [join $lines \n]\n] reason text
    if {$reason ne ""} {error $reason}
    pulse::parse $text [concat {*}[lmap node $nodes {list v_$node m_$node p_$node}]]
}

proc device_sizes {cells device} {
    foreach tokens [dict get $cells isr_rx_lvds lines] {
        if {[lindex $tokens 0] ne $device} continue
        set sizes {}
        foreach token $tokens {
            if {[regexp {^(w|l|ng)=(.*)$} $token -> key value]} {dict set sizes $key $value}
        }
        foreach key {w l ng} {
            if {![dict exists $sizes $key]} {error "no $key on $device"}
        }
        return "w=[dict get $sizes w] l=[dict get $sizes l] ng=[dict get $sizes ng]"
    }
    error "no $device in isr_rx_lvds"
}

# moving: 0 holds every terminal but the gate still; 1 drives each with the
# AC voltage it has in the receiver, per volt on inp.
proc gate_ff {inp inn {moving 0}} {
    set cells [netlist::read $::schematic]
    set op [operating_point $inp $inn]
    set lines [list "* rx: input pair alone" ".include $::header"]
    foreach node {b1 ntail a1 ptail} {
        set ac [expr {$moving ? "ac [dict get $op m_$node] [dict get $op p_$node]" : ""}]
        lappend lines "V$node $node 0 dc [dict get $op v_$node] $ac"
    }
    lappend lines "Vgate gate 0 dc $inp ac 1" \
        "XMN1 b1 gate ntail 0 sg13_hv_nmos [device_sizes $cells xmn1]" \
        "XMP1 a1 gate ptail ptail sg13_hv_pmos [device_sizes $cells xmp1]" \
        ".control" "set num_threads=1" "stop after $pulse::step_limit" "ac lin 1 1e9 1e9" \
        "let gate_ff = -imag(i(vgate)) / (2 * pi * 1e9) * 1e15" "echo \"gate_ff = \$&gate_ff\"" \
        "quit" ".endc" ".end"
    lassign [rx::run_one [file join $::work gate] gate [join $lines \n]\n] reason text
    if {$reason ne ""} {error $reason}
    dict get [pulse::parse $text gate_ff] gate_ff
}

set gate [gate_ff 1.375 1.025]
set gate_balanced [gate_ff 1.2 1.2]
set gate_moving [gate_ff 1.2 1.2 1]

test rx-3 {cin at tt against the gate capacitance of XMN1 and XMP1 alone} -body {
    within [figure_of $signoff_output cin_ff] $gate 0.15
} -result 1

test rx-4 {the same bound refuses twice and half the devices' capacitance} -body {
    set cin [figure_of $signoff_output cin_ff]
    list [string match ratio* [within $cin [expr {2 * $gate}] 0.15]] \
        [string match ratio* [within $cin [expr {$gate / 2}] 0.15]]
} -result {1 1}

test rx-3b {balanced cin at tt against the gate capacitance of XMN1 and XMP1 alone} -body {
    within [figure_of $signoff_output cin_balanced_ff] $gate_balanced 0.1
} -result 1

test rx-4b {the same bound refuses twice and half the devices' balanced capacitance} -body {
    set cin [figure_of $signoff_output cin_balanced_ff]
    list [string match ratio* [within $cin [expr {2 * $gate_balanced}] 0.1]] \
        [string match ratio* [within $cin [expr {$gate_balanced / 2}] 0.1]]
} -result {1 1}

# The same two devices with their drains and tails driven as they move in
# the receiver (the Miller share through Cgd that a held terminal hides).
# The input net of the schematic reaches no other device, so the two must
# agree within 3%.
test rx-3c {balanced cin at tt against XMN1 and XMP1 alone with their other terminals moving as in the receiver} -body {
    within [figure_of $signoff_output cin_balanced_ff] $gate_moving 0.03
} -result 1

test rx-4c {the same bound refuses twice and half the moving devices' capacitance} -body {
    set cin [figure_of $signoff_output cin_balanced_ff]
    list [string match ratio* [within $cin [expr {2 * $gate_moving}] 0.03]] \
        [string match ratio* [within $cin [expr {$gate_moving / 2}] 0.03]]
} -result {1 1}

# SAMPLER
# out ramps by 0.1 V per ns through vdd/2 at 1 ns, and bit 0 is read at
# 0.5 ns plus the delay.
proc ramp_wave {name from to} {
    write_case $name "0 $from 0.1\n2e-9 $to 0.1\n"
}

test rx-5 {a level just above vdd/2 at the sampling point reads 1, just below reads 0, on either slope} -body {
    set rising [rx::waveform [ramp_wave rising.txt 0.5 0.7] 3]
    set falling [rx::waveform [ramp_wave falling.txt 0.7 0.5] 3]
    set result {}
    foreach wave [list $rising $falling] {
        foreach delay {0.51e-9 0.49e-9} {
            lappend result [rx::sample {*}[lrange $wave 0 1] 1 0 1e-9 $delay 1.2]
        }
    }
    set result
} -result {1 0 0 1}

test rx-6 {a bit centre past the waveform's end fails} -body {
    rx::sample {*}[lrange [rx::waveform [ramp_wave short.txt 0.5 0.7] 3] 0 1] 3 0 1e-9 0 1.2
} -returnCodes error -result {rx: no waveform at 2.5e-09 s}

test rx-7 {a garbled, short, falling or missing waveform fails} -body {
    set results {}
    foreach text [list "0 0 0\n1e-9 1.2 x\n" "0 0 0\n1e-9 1.2\n" "0 0 0\n" "0 0 0\n2e-9 1 0\n1e-9 1 0\n" \
            "0 0 0\n1e-9 1.2 0.1 0\n"] name {a b c d e} {
        lappend results [catch {rx::waveform [write_case garbled_$name.txt $text] 3}]
    }
    lappend results [catch {rx::waveform [file join $work nothing.txt] 3}]
} -result {1 1 1 1 1 1}

set good [prbs::pattern 200]

proc flip {bits index} {
    lreplace $bits $index $index [expr {1 - [lindex $bits $index]}]
}

# Bit 4 is the first one checked, and the checker predicts only from its
# eighth bit on, so the flip costs one prediction and the lock holds.
test rx-8 {a wrong bit among the four settling bits passes, one just after them fails} -body {
    list [rx::judge [flip $good 3] $good] [rx::judge [flip $good 4] $good]
} -result {{1 0 1 0} {0 1 1 1}}

# A receiver one bit late still sends a clean PRBS-7 that the checker locks on.
test rx-9 {bits one late lock with no checker error but fail against the bits sent, once per change} -body {
    set late [prbs::pattern 201]
    set changes 0
    foreach a [lrange $late 4 end-1] b [lrange $late 5 end] {
        if {$a != $b} {incr changes}
    }
    set verdict [rx::judge [lrange $late 1 end] [lrange $late 0 end-1]]
    list {*}[lrange $verdict 0 2] [expr {[lindex $verdict 3] == $changes}]
} -result {0 0 1 1}

# DELAY
# Input crossings at 5, 10, 15 and 20 ns, rising first, and out through
# vdd/2 the given delays after each.
proc square_wave {name delays {vdd 1.2}} {
    set diffs {0 -0.1 4.9e-9 -0.1 5.1e-9 0.1 9.9e-9 0.1 10.1e-9 -0.1 14.9e-9 -0.1 15.1e-9 0.1 19.9e-9 0.1
        20.1e-9 -0.1 25e-9 -0.1}
    set outs {0 0}
    foreach edge {5e-9 10e-9 15e-9 20e-9} delay $delays before [list 0 $vdd 0 $vdd] after [list $vdd 0 $vdd 0] {
        lappend outs [expr {$edge + $delay - 0.05e-9}] $before [expr {$edge + $delay + 0.05e-9}] $after
    }
    lappend outs 25e-9 0
    set lines {}
    foreach time [lsort -real -unique [concat [dict keys $diffs] [dict keys $outs]]] {
        lappend lines "$time [rx::value_at [dict keys $outs] [dict values $outs] $time]\
            [rx::value_at [dict keys $diffs] [dict values $diffs] $time]"
    }
    write_case $name [join $lines \n]\n
}

test rx-10 {the delay is the mean over the last rising and last falling edge, whichever is slower} -body {
    set one [rx::edges {*}[rx::waveform [square_wave slow_rise.txt {0.3e-9 0.2e-9 0.4e-9 0.2e-9}] 3] 1.2]
    set two [rx::edges {*}[rx::waveform [square_wave slow_fall.txt {0.2e-9 0.3e-9 0.2e-9 0.4e-9}] 3] 1.2]
    list [format %.1f [expr {[lindex $one 0] * 1e12}]] [format %.1f [expr {[lindex $two 0] * 1e12}]] \
        [format %.2f [lindex $one 1]]
} -result {300.0 300.0 1.20}

test rx-11 {an out that falls on the input's rising edge, or never follows, fails} -body {
    set waves [rx::waveform [square_wave upright.txt {0.3e-9 0.3e-9 0.3e-9 0.3e-9}] 3]
    lassign $waves times outs diffs
    set inverted [lmap value $outs {expr {1.2 - $value}}]
    set stuck [lmap value $outs {expr {0.1}}]
    list [catch {rx::edges $times $inverted $diffs 1.2} message] $message [catch {rx::edges $times $stuck $diffs 1.2}]
} -result {1 {rx: out does not rise through vdd/2 after the input's last rise} 1}

# RATE WALK
test rx-12 {a pass above a failure does not count, in either order of the list} -body {
    list [rx::walk {1.0 pass 1.5 pass 2.0 fail 2.5 pass}] [rx::walk {2.5 pass 2.0 fail 1.5 pass 1.0 pass}] \
        [rx::walk {1.0 pass 1.5 fail 2.0 pass 2.5 pass}]
} -result {{1.5 {fails at 2.0 Gb/s}} {1.5 {fails at 2.0 Gb/s}} {1.0 {fails at 1.5 Gb/s}}}

test rx-13 {the lowest rate passing alone meets the 1.0 Gb/s row, failing alone gives 0, all passing the highest} -body {
    list [lindex [rx::walk {1.0 pass 1.5 fail 2.0 fail 2.5 fail}] 0] \
        [lindex [rx::walk {1.0 fail 1.5 pass 2.0 pass 2.5 pass}] 0] \
        [lindex [rx::walk {1.0 fail 1.5 fail 2.0 fail 2.5 fail}] 0] \
        [lindex [rx::walk {1.0 pass 1.5 pass 2.0 pass 2.5 pass}] 0]
} -result {1.0 0 0 2.5}

test rx-14 {a run that did not simulate below any failure leaves no figure, above one it is not reached} -body {
    list [rx::walk {1.0 pass 1.5 miss 2.0 fail 2.5 pass}] [rx::walk {1.0 miss 1.5 pass 2.0 pass 2.5 pass}] \
        [rx::walk {1.0 pass 1.5 fail 2.0 miss 2.5 miss}]
} -result {{{} {the run at 1.5 Gb/s did not simulate}} {{} {the run at 1.0 Gb/s did not simulate}} {1.0 {fails at 1.5 Gb/s}}}

test rx-15 {an unknown outcome or no rate fails} -body {
    list [catch {rx::walk {1.0 pass 1.5 maybe}}] [catch {rx::walk {}}]
} -result {1 1}

# OFFSET
# out rises at 100 V/V through vdd/2 at vid = centre, within the rails.
proc offset_sweep {centre {width 0}} {
    set vids {}
    set outs {}
    for {set i -400} {$i <= 400} {incr i} {
        set vid [expr {$i * 0.25e-3}]
        set value [expr {0.6 + 100 * ($vid - $centre)}]
        if {$width > 0 && $vid > $centre + $width} {set value [expr {0.6 - 100 * ($vid - $centre - 2 * $width)}]}
        lappend vids $vid
        lappend outs [expr {min(1.2, max(0.0, $value))}]
    }
    list $vids $outs
}

test rx-16 {a crossing just inside the sweep's end is found, on either side, and one just past it is not} -body {
    set results {}
    foreach centre {0.0999 -0.0999 0.00412} {
        lappend results [format %.5f [rx::offset {*}[offset_sweep $centre] 1.2]]
    }
    lappend results [catch {rx::offset {*}[offset_sweep 0.1001] 1.2} message] $message
} -result {0.09990 -0.09990 0.00412 1 {out crosses vdd/2 0 times over the sweep, not once}}

test rx-17 {two crossings give no offset} -body {
    rx::offset {*}[offset_sweep 0.002 0.01] 1.2
} -returnCodes error -result {out crosses vdd/2 2 times over the sweep, not once}

# THE COMMAND
test rx-18 {run as signoff runs it at tt, every figure printed and each rate at least 1.0 Gb/s} -body {
    set printed [regexp -all -inline -line {^(\S+) = [-+0-9.e]+$} $signoff_output]
    set names [lmap {line name} $printed {set name}]
    list $signoff_code [expr {$names eq [list {*}$rx::names recheck_apart_pct]}] \
        [llength [regexp -all -inline -line {^run \S+ \S+ Gb/s: .*$} $signoff_output]] \
        [expr {[figure_of $signoff_output max_rate_gbps] >= 1.0}] \
        [expr {[figure_of $signoff_output rate_vic_low_gbps] >= 1.0}] \
        [expr {[figure_of $signoff_output rate_vic_high_gbps] >= 1.0}]
} -result [list 0 1 [expr {[dict size $rx::conditions] * [llength $rx::rates]}] 1 1 1]

test rx-19 {the offset command as signoff runs it prints both offsets} -body {
    lassign [bench [signoff_environment offset] --measure offset] code output
    set magnitude [figure_of $output offset_mv]
    set signed [figure_of $output offset_signed_mv]
    list $code [regexp -all -line {^\S+ = } $output] [expr {$magnitude == abs($signed)}] [expr {$magnitude < 100}]
} -result {0 3 1 1}

test rx-20 {a step count no run can finish in leaves every rate and delay a listed miss} -body {
    lassign [bench [signoff_environment steps] --steps 100] code output
    list $code [regexp -inline -line {^listed misses: .*$} $output] [regexp -all -line {^run } $output]
} -result {1 {{listed misses: max_rate_gbps, rate_vic_low_gbps, rate_vic_high_gbps, delay_ps, delay_vic_low_ps, delay_vic_high_ps, swing_v}} 0}

# INPUTS
test rx-21 {a missing, garbled or empty pattern, or one shorter than the bits asked, fails} -body {
    set results {}
    foreach pattern [list [file join $work none.txt] [file join $cases prbs7_garbled.txt] [file join $cases prbs7_empty.txt]] {
        lappend results [lindex [bench [signoff_environment pattern] --pattern $pattern] 0]
    }
    lappend results [lindex [bench [signoff_environment pattern] --bits 401] 0]
} -result {2 2 2 2}

test rx-22 {a netlist without either cell fails} -body {
    set results {}
    foreach cell {isr_rx_lvds isr_bias} {
        set other [write_case no_$cell.spice [read_file [file join $root build xschem $cell.spice]]]
        lappend results {*}[bench [list {*}[signoff_environment other] SIGNOFF_NETLIST=$other]]
    }
    set results
} -match glob -result {2 {rx: no subcircuit isr_bias in *} 2 {rx: no subcircuit isr_rx_lvds in *}}

test rx-23 {an unreadable value in the netlist fails} -body {
    set text [read_file $schematic]
    if {![regsub -line {^(XMN1 .* w=)20\.00e-6} $text {\12#0.00e-6} text]} {error "no XMN1 width to garble"}
    set garbled [write_case garbled.spice $text]
    bench [list {*}[signoff_environment garbled] SIGNOFF_NETLIST=$garbled]
} -result {2 {netlist: unreadable value w=2#0.00e-6 in isr_rx_lvds}}

test rx-24 {a missing or garbled supply, netlist or header fails} -body {
    set results {}
    foreach drop {SIGNOFF_VDD SIGNOFF_VDD33} {
        set environment [lsearch -all -inline -not -glob [signoff_environment none] $drop=*]
        lappend results [bench $environment]
    }
    lappend results [lindex [bench [list {*}[signoff_environment none] SIGNOFF_VDD=1.2v]] 0]
    lappend results [lindex [bench [list {*}[signoff_environment none] SIGNOFF_NETLIST=[file join $work none.spice]]] 0]
    lappend results [lindex [bench [list {*}[signoff_environment none] SIGNOFF_HEADER=[file join $work none.spice]]] 0]
    lappend results [lindex [bench [signoff_environment none] --measure eye] 0]
} -result {{2 {rx: no vdd given}} {2 {rx: no vdd33 given}} 2 2 2 2}

# SOLVERS
# One rate of the list keeps the run short; every condition still runs.
test rx-solvers {the receiver's schematic at 1 Gb/s on KLU and on the default solver: every printed figure within 0.1%} -body {
    solvers::both [file join $root benches rx.tcl] rx [list --header $header --dir [file join $work solvers] \
        --netlist $schematic --vdd 1.2 --vdd33 3.3] {set rx::rates {1.0}}
} -result {0 0 11 {}}

test offset-solvers {the offset sweep of the schematic on KLU and on the default solver within 0.1%} -body {
    solvers::both [file join $root benches rx.tcl] rx [list --header $header --dir [file join $work offset_solvers] \
        --netlist $schematic --vdd 1.2 --vdd33 3.3 --measure offset]
} -result {0 0 2 {}}

cleanupTests
