set here [file dirname [file normalize [info script]]]
source [file join $here lib pulse.tcl]
source [file join $here lib netlist.tcl]
source [file join $here lib options.tcl]
source [file join $here lib prbs.tcl]
source [file join $here lib recheck.tcl]
source [file join $here lib waveform.tcl]

namespace eval rx {
    variable subcircuits {isr_rx_lvds isr_bias}
    # differential amplitude and common mode, and the figures each gives
    variable conditions {
        fast     {vid 0.35 vcm 1.2  rate max_rate_gbps      delay delay_ps}
        vic_low  {vid 0.1  vcm 0.05 rate rate_vic_low_gbps  delay delay_vic_low_ps}
        vic_high {vid 0.1  vcm 2.35 rate rate_vic_high_gbps delay delay_vic_high_ps}
    }
    variable rates {1.0 1.5 2.0} ;# Gb/s
    variable load 20e-15 ;# the core's load on out
    variable edge 150e-12 ;# 0 to 100%, centred on the bit boundary
    variable source 50 ;# ohm in series with each input
    variable tmax 0.025 ;# largest time step, as a share of UI
    variable start 1e-9 ;# first bit
    variable settle_bits 4
    variable half_period 5e-9 ;# between edges of the delay run
    variable frequency 1e9
    variable ac_volts 0.5
    variable sweep {-0.1 0.1 0.25e-3} ;# V of vid
    variable sweep_vcm 1.2
    variable pattern [file join [file dirname $here] tests cases prbs7_good.txt]
    variable names {max_rate_gbps rate_vic_low_gbps rate_vic_high_gbps delay_ps delay_vic_low_ps
        delay_vic_high_ps swing_v idd33_ma idd_ma cin_ff cin_balanced_ff}
}

# OPTIONS
proc rx::options {argv} {
    variable pattern
    variable settle_bits
    set options [options::parse rx $argv \
        [dict create measure prbs bits 150 pattern $pattern steps "" config $recheck::config] \
        {vdd SIGNOFF_VDD vdd33 SIGNOFF_VDD33} config]
    foreach {key top} {vdd 1.5 vdd33 3.6} {
        set volts [pulse::number [dict get $options $key]]
        if {$volts <= 0 || $volts > $top} {error "rx: $key of $volts V is outside 0 to $top V"}
        dict set options $key $volts
    }
    set steps [dict get $options steps]
    if {$steps ne "" && (![string is integer -strict $steps] || $steps <= 0)} {
        error "rx: not a step count: '$steps'"
    }
    switch -- [dict get $options measure] {
        prbs {
            set bits [dict get $options bits]
            if {![string is integer -strict $bits] || $bits <= $settle_bits} {
                error "rx: not a bit count over $settle_bits: '$bits'"
            }
            set path [file normalize [dict get $options pattern]]
            set sent [prbs::read_pattern $path]
            if {[llength $sent] < $bits} {error "rx: $path holds [llength $sent] bits, fewer than $bits"}
            dict set options pattern $path
            dict set options sent [lrange $sent 0 [expr {$bits - 1}]]
        }
        offset {}
        default {error "rx: unknown measure '[dict get $options measure]', not prbs or offset"}
    }
    return $options
}

# CIRCUIT
# Each supply of the receiver passes through its own 0 V source, which reads
# the receiver's current alone; the bias cell draws straight from vdd33.
proc rx::body {options cells inputs} {
    variable load
    set lines [list "Vvdd33 vdd33 0 [dict get $options vdd33]" "Vvdd vdd 0 [dict get $options vdd]" \
        "Vsense33 vdd33 rx_vdd33 0" "Vsense vdd rx_vdd 0" \
        [netlist::instance $cells isr_bias xbias {ibias ibias vdd33 vdd33 iovss 0}] \
        [netlist::instance $cells isr_rx_lvds xrx {inp inp inn inn out out ibias ibias vdd33 rx_vdd33 vdd rx_vdd iovss 0}] \
        "Cload out 0 $load"]
    return [join [concat $lines $inputs] \n]
}

# inp and inn as pwl sources: bit k from first + k ui, each change a linear
# ramp of the edge time centred on the boundary. Each source drives its pin
# through the driver's resistance, which also keeps the source's current
# finite at the corners of the ramp (an ideal source straight onto the
# extracted pin stalled ngspice there).
proc rx::drive {bits ui first vid vcm} {
    variable edge
    variable source
    set levels {}
    foreach bit $bits {lappend levels [expr {$bit ? 1 : -1}]}
    set points [list 0 [lindex $levels 0]]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set before [lindex $levels $k-1]
        set after [lindex $levels $k]
        if {$before == $after} continue
        set boundary [expr {$first + $k * $ui}]
        lappend points [expr {$boundary - $edge / 2}] $before [expr {$boundary + $edge / 2}] $after
    }
    set lines {}
    foreach {name node sign} {inp inp 1 inn inn -1} {
        set words {}
        foreach {time level} $points {
            lappend words [format "%.12g %.9g" $time [expr {$vcm + $sign * $level * $vid / 2}]]
        }
        set text "V$name ${node}_source 0 pwl("
        for {set i 0} {$i < [llength $words]} {incr i 8} {
            append text [join [lrange $words $i [expr {$i + 7}]]] "\n+ "
        }
        lappend lines "[string range $text 0 end-3])" "R$name ${node}_source $node $source"
    }
    return $lines
}

# DECKS
# The waveform file holds time, v(out) and v(inp) - v(inn).
proc rx::transient_deck {options cells title inputs step stop file rung steps} {
    if {$steps eq ""} {set steps $pulse::step_limit}
    set lines [list "* rx: $title" ".include [dict get $options header]" ".include [dict get $options netlist]" \
        [body $options $cells $inputs] [pulse::options $rung] \
        ".control" "set num_threads=1" "save v(out) v(inp) v(inn)" "stop after $steps" \
        "tran $step $stop 0 $step" \
        "let pulse_points = length(time)" \
        "let pulse_end = time\[pulse_points - 1\]" \
        "echo \"pulse_end = \$&pulse_end\"" \
        "echo \"pulse_points = \$&pulse_points\"" \
        "let vdiff = v(inp) - v(inn)" \
        "set wr_singlescale" "set numdgt=15" \
        "wrdata $file.$rung.txt v(out) vdiff" \
        "quit" ".endc" ".end"]
    return [join $lines \n]\n
}

# A square wave from 0 with edges every half period, two rising and two
# falling. The largest step is that of the fastest rate of the list.
proc rx::delay_case {options cells folder condition} {
    variable conditions
    variable rates
    variable half_period
    variable tmax
    set bits {0 1 0 1 0}
    set fastest [expr {1e-9 / [tcl::mathfunc::max {*}$rates]}]
    set inputs [drive $bits $half_period 0 [dict get $conditions $condition vid] [dict get $conditions $condition vcm]]
    set stop [expr {[llength $bits] * $half_period}]
    return [list [file join $folder delay_$condition] \
        [list rx::transient_deck $options $cells "delay at $condition" $inputs [expr {$tmax * $fastest}] $stop wave] \
        {} $stop]
}

proc rx::prbs_case {options cells folder condition rate delay} {
    variable conditions
    variable start
    variable tmax
    set ui [expr {1e-9 / $rate}]
    set sent [dict get $options sent]
    set inputs [drive $sent $ui $start [dict get $conditions $condition vid] [dict get $conditions $condition vcm]]
    # ngspice prints the end time to six digits, so the stop time is a whole ns
    set stop [expr {ceil(($start + ([llength $sent] + 1) * $ui + max($delay, 0)) / 1e-9) * 1e-9}]
    return [list [file join $folder prbs_${condition}_$rate] \
        [list rx::transient_deck $options $cells "prbs at $condition, $rate Gb/s" $inputs [expr {$tmax * $ui}] $stop wave] \
        {} $stop]
}

# Operating point with inp high in the fast condition, then inp and inn in
# antiphase at 1 GHz about the same levels, and again about the common mode
# with both inputs equal. With inp high the NMOS tail follows inp, which
# hides part of the input pair's gate capacitance; balanced, both tails
# stand still.
proc rx::static_deck {options cells rung steps} {
    variable conditions
    variable frequency
    variable ac_volts
    if {$steps eq ""} {set steps $pulse::step_limit}
    set vid [dict get $conditions fast vid]
    set vcm [dict get $conditions fast vcm]
    set inputs [list "Vinp inp 0 dc [expr {$vcm + $vid / 2}] ac $ac_volts 0" \
        "Vinn inn 0 dc [expr {$vcm - $vid / 2}] ac $ac_volts 180"]
    set lines [list "* rx: operating point and input capacitance" \
        ".include [dict get $options header]" ".include [dict get $options netlist]" \
        [body $options $cells $inputs] [pulse::options $rung] \
        ".control" "set num_threads=1" "stop after $steps" "op" \
        "let idd33_ma = i(vsense33) * 1e3" "let idd_ma = i(vsense) * 1e3" \
        "echo \"idd33_ma = \$&idd33_ma\"" "echo \"idd_ma = \$&idd_ma\"" \
        "ac lin 1 $frequency $frequency" \
        "let cin_ff = -imag(i(vinp)) / (2 * pi * $frequency * $ac_volts) * 1e15" \
        "echo \"cin_ff = \$&cin_ff\"" \
        "alter @vinp\[dc\] = $vcm" "alter @vinn\[dc\] = $vcm" \
        "ac lin 1 $frequency $frequency" \
        "let cin_balanced_ff = -imag(i(vinp)) / (2 * pi * $frequency * $ac_volts) * 1e15" \
        "echo \"cin_balanced_ff = \$&cin_balanced_ff\"" \
        "quit" ".endc" ".end"]
    return [join $lines \n]\n
}

proc rx::offset_deck {options cells rung steps} {
    variable sweep
    variable sweep_vcm
    lassign $sweep from to step
    if {$steps eq ""} {set steps $pulse::step_limit}
    set inputs [list "Vcm cm 0 $sweep_vcm" "Vvid vid 0 0" "Einp inp cm vid 0 0.5" "Einn inn cm vid 0 -0.5"]
    set lines [list "* rx: offset sweep" ".include [dict get $options header]" ".include [dict get $options netlist]" \
        [body $options $cells $inputs] [pulse::options $rung] \
        ".control" "set num_threads=1" "stop after $steps" "dc vvid $from $to $step" \
        "let sweep_points = length(v(out))" "echo \"sweep_points = \$&sweep_points\"" \
        "set wr_singlescale" "set numdgt=15" "wrdata offset.$rung.txt v(out)" \
        "quit" ".endc" ".end"]
    return [join $lines \n]\n
}

# WAVEFORMS
proc rx::waveform {path columns} {
    return [waveform::read $path $columns rx]
}

# Crossings of level by values over times, each {time direction}, interpolated.
proc rx::crossings {times values level} {
    set found {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set a [expr {[lindex $values $i-1] - $level}]
        set b [expr {[lindex $values $i] - $level}]
        if {($a > 0) == ($b > 0)} continue
        set ta [lindex $times $i-1]
        set tb [lindex $times $i]
        lappend found [list [expr {$ta + $a / ($a - $b) * ($tb - $ta)}] [expr {$b > 0 ? "rise" : "fall"}]]
    }
    return $found
}

proc rx::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "rx: no waveform at [format %.6g $time] s"
    }
    set high [llength $times]
    set low 0
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {set low $middle} else {set high $middle}
    }
    if {$low == [llength $times] - 1} {return [lindex $values end]}
    set ta [lindex $times $low]
    set tb [lindex $times $low+1]
    set va [lindex $values $low]
    set vb [lindex $values $low+1]
    return [expr {$va + ($vb - $va) * ($time - $ta) / ($tb - $ta)}]
}

# DELAY
# From the last rising and the last falling input crossing to out's next
# crossing of vdd/2 the same way, before the input crosses again:
# {delay swing} in s and V. The swing is out at the last falling input
# crossing less out at the last rising one.
proc rx::edges {times outs diffs vdd} {
    set inputs [crossings $times $diffs 0]
    set outputs [crossings $times $outs [expr {$vdd / 2.0}]]
    set delays {}
    set at {}
    foreach direction {rise fall} {
        set index [lsearch -all -index 1 $inputs $direction]
        if {[llength $index] < 2} {error "rx: [llength $index] input ${direction}s, fewer than two"}
        set last [lindex $index end]
        set time [lindex $inputs $last 0]
        set next [expr {$last + 1 < [llength $inputs] ? [lindex $inputs $last+1 0] : [lindex $times end]}]
        set found ""
        foreach crossing $outputs {
            lassign $crossing when way
            if {$when > $time && $when <= $next} {
                if {$way eq $direction} {set found $when}
                break
            }
        }
        if {$found eq ""} {error "rx: out does not $direction through vdd/2 after the input's last $direction"}
        lappend delays [expr {$found - $time}]
        dict set at $direction $time
    }
    set swing [expr {[value_at $times $outs [dict get $at fall]] - [value_at $times $outs [dict get $at rise]]}]
    return [list [expr {([lindex $delays 0] + [lindex $delays 1]) / 2}] $swing]
}

# SAMPLER
# Bit k is read at first + (k + 1/2) ui + delay, as 1 above vdd/2.
proc rx::sample {times outs count first ui delay vdd} {
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        set value [value_at $times $outs [expr {$first + ($k + 0.5) * $ui + $delay}]]
        lappend bits [expr {$value > $vdd / 2.0 ? 1 : 0}]
    }
    return $bits
}

# The checker's verdict on the bits after settling, against the bits sent:
# {pass errors locked mismatches}.
proc rx::judge {received sent} {
    variable settle_bits
    set received [lrange $received $settle_bits end]
    set sent [lrange $sent $settle_bits end]
    if {[llength $received] != [llength $sent]} {error "rx: [llength $received] bits read against [llength $sent] sent"}
    set check [prbs::check $received]
    set mismatches 0
    foreach a $received b $sent {
        if {$a != $b} {incr mismatches}
    }
    set pass [expr {[dict get $check errors] == 0 && [dict get $check locked] && $mismatches == 0}]
    return [list $pass [dict get $check errors] [dict get $check locked] $mismatches]
}

# RATE WALK
# outcomes: rate -> pass, fail or miss. From the lowest rate up, the figure
# is the last rate before the first failure, 0 when the lowest fails. A miss
# before any failure leaves no figure: {value note} or {"" reason}.
proc rx::walk {outcomes} {
    if {![llength $outcomes]} {error "rx: no rate to walk"}
    set highest 0
    foreach {rate outcome} [lsort -real -stride 2 -index 0 $outcomes] {
        switch -- $outcome {
            pass {set highest $rate}
            fail {return [list $highest "fails at $rate Gb/s"]}
            miss {return [list "" "the run at $rate Gb/s did not simulate"]}
            default {error "rx: unknown outcome '$outcome' at $rate Gb/s"}
        }
    }
    return [list $highest "passes every rate of the list"]
}

# OFFSET
# The vid of the one crossing of vdd/2, in V.
proc rx::offset {vids outs vdd} {
    set found [crossings $vids $outs [expr {$vdd / 2.0}]]
    if {[llength $found] != 1} {
        error "out crosses vdd/2 [llength $found] times over the sweep, not once"
    }
    return [lindex $found 0 0]
}

# MEASURE
proc rx::read_cells {options} {
    variable subcircuits
    set found [netlist::read [dict get $options netlist]]
    netlist::check_values $found
    foreach cell $subcircuits {
        if {![dict exists $found $cell]} {error "rx: no subcircuit $cell in [dict get $options netlist]"}
    }
    return $found
}

# Runs one deck in its own folder: {reason text}, the reason empty when it ran.
proc rx::run_one {folder name deck} {
    file mkdir $folder
    pulse::spiceinit $folder
    set path [file join $folder $name.cir]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    lassign [dict get [pulse::run_all [list $name $path] 1] $name] status text
    set channel [open [file join $folder $name.log] w]
    puts -nonewline $channel $text
    close $channel
    return [list [pulse::op_fault $status $text] $text]
}

# The delay run of each condition: condition -> {delay swing rung} or
# {"" reason}.
proc rx::delays {options cells folder conditions} {
    set cases [dict create]
    foreach condition $conditions {
        dict set cases delay_$condition [delay_case $options $cells $folder $condition]
    }
    set results [pulse::ladder $cases [pulse::cores] [dict get $options steps]]
    set found [dict create]
    foreach condition $conditions {
        lassign [dict get $results delay_$condition] verdict rung values
        if {$verdict ne "ok"} {
            dict set found $condition [list "" [join $values "; "]]
            continue
        }
        set path [file join $folder delay_$condition wave.$rung.txt]
        if {[catch {edges {*}[waveform $path 3] [dict get $options vdd]} edge]} {
            dict set found $condition [list "" $edge]
        } else {
            dict set found $condition [concat $edge $rung]
        }
    }
    return $found
}

# The static run, the delay runs and the PRBS runs: {cases results delays},
# the cases and results of the PRBS runs and the static run together.
proc rx::run_prbs {options} {
    variable conditions
    variable rates
    set cells [read_cells $options]
    set folder [dict get $options dir]
    set steps [dict get $options steps]
    set cases [dict create static [list [file join $folder static] [list rx::static_deck $options $cells] \
        {idd33_ma idd_ma cin_ff cin_balanced_ff}]]
    set results [pulse::ladder $cases 1 $steps $pulse::static_ladder]

    set delays [delays $options $cells $folder [dict keys $conditions]]
    set runs [dict create]
    dict for {condition facts} $conditions {
        lassign [dict get $delays $condition] delay
        if {$delay eq ""} continue
        foreach rate $rates {
            dict set runs ${condition}_$rate [prbs_case $options $cells $folder $condition $rate $delay]
        }
    }
    set results [dict merge $results [pulse::ladder $runs [pulse::cores] $steps]]
    return [list [dict merge $cases $runs] $results $delays]
}

# Each PRBS run of a condition read back: rate -> {outcome line}, the
# outcome pass, fail or miss.
proc rx::outcomes {options cases results delay condition} {
    variable rates
    variable start
    set sent [dict get $options sent]
    set found [dict create]
    foreach rate $rates {
        set key ${condition}_$rate
        lassign [dict get $results $key] verdict rung values
        set ui [expr {1e-9 / $rate}]
        set path [file join [lindex [dict get $cases $key] 0] wave.$rung.txt]
        if {$verdict ne "ok"} {
            dict set found $rate [list miss "run $condition $rate Gb/s: did not simulate, [join $values {; }]"]
        } elseif {[catch {judge [sample {*}[lrange [waveform $path 3] 0 1] [llength $sent] $start $ui \
                $delay [dict get $options vdd]] $sent} judged]} {
            dict set found $rate [list miss "run $condition $rate Gb/s: not read, $judged"]
        } else {
            lassign $judged pass errors locked mismatches
            dict set found $rate [list [expr {$pass ? "pass" : "fail"}] "run $condition $rate Gb/s: $errors errors,\
                [expr {$locked ? "locked" : "not locked"}], $mismatches bit mismatches, $rung"]
        }
    }
    return $found
}

# Figures in the order printed: name -> {value note} or {"" reason}, and
# one line for each PRBS run.
proc rx::prbs_figures {options cases results delays} {
    variable conditions
    set figures [dict create]
    set lines {}

    set names {idd33_ma idd_ma cin_ff cin_balanced_ff}
    lassign [dict get $results static] verdict rung values
    set reason [expr {$verdict eq "ok" ? "" : [join $values "; "]}]
    foreach name {cin_ff cin_balanced_ff} {
        if {$reason eq "" && [dict get $values $name] <= 0} {
            set reason "$name of [dict get $values $name] is not positive"
        }
    }
    set static [dict create]
    foreach name $names {
        dict set static $name [expr {$reason eq "" ? [list [dict get $values $name] $rung] : [list "" $reason]}]
    }

    dict for {condition facts} $conditions {
        lassign [dict get $delays $condition] delay
        if {$delay eq ""} {
            dict set figures [dict get $facts rate] [list "" "no delay to sample at: [lindex [dict get $delays $condition] 1]"]
            continue
        }
        set walked {}
        dict for {rate outcome} [outcomes $options $cases $results $delay $condition] {
            lappend walked $rate [lindex $outcome 0]
            lappend lines [lindex $outcome 1]
        }
        dict set figures [dict get $facts rate] [walk $walked]
    }

    dict for {condition facts} $conditions {
        set found [dict get $delays $condition]
        if {[lindex $found 0] eq ""} {
            dict set figures [dict get $facts delay] [list "" [lindex $found 1]]
        } else {
            lassign $found delay swing rung
            dict set figures [dict get $facts delay] [list [expr {$delay * 1e12}] $rung]
        }
    }
    lassign [dict get $delays fast] delay swing rung
    dict set figures swing_v [expr {$delay eq "" ? [list "" "no fast delay run"] : [list $swing $rung]}]
    return [list [dict merge $figures $static] $lines]
}

proc rx::measure_prbs {options} {
    lassign [run_prbs $options] cases results delays
    prbs_figures $options $cases $results $delays
}

# The rates for the worst-case check: name -> {value cases each}. A rate is
# set by the run at it and the first failing run above it; each run counts
# as its rate where it passes and 0 where it fails.
proc rx::rate_figures {options cases delays results} {
    variable conditions
    set figures [dict create]
    dict for {condition facts} $conditions {
        set name [dict get $facts rate]
        lassign [dict get $delays $condition] delay
        if {$delay eq ""} {
            dict set figures $name [dict create value "" cases {} each {}]
            continue
        }
        set walked {}
        set each {}
        set setters {}
        set failing ""
        foreach {rate outcome} [outcomes $options $cases $results $delay $condition] {
            set verdict [lindex $outcome 0]
            lappend walked $rate $verdict
            if {$verdict eq "miss"} continue
            lappend each ${condition}_$rate [expr {$verdict eq "pass" ? $rate : 0}]
        }
        set value [lindex [walk $walked] 0]
        foreach {rate verdict} [lsort -real -stride 2 -index 0 $walked] {
            if {$rate == $value} {lappend setters ${condition}_$rate}
            if {$verdict eq "fail" && $failing eq ""} {set failing ${condition}_$rate}
        }
        if {$failing ne ""} {lappend setters $failing}
        dict set figures $name [dict create value $value cases $setters each $each]
    }
    return $figures
}

# The offset sweep on the static ladder: {cases results}.
proc rx::run_offset {options} {
    set cells [read_cells $options]
    set cases [dict create offset [list [file join [dict get $options dir] offset] \
        [list rx::offset_deck $options $cells] sweep_points]]
    list $cases [pulse::ladder $cases 1 [dict get $options steps] $pulse::static_ladder]
}

proc rx::offset_figures {options cases results} {
    variable sweep
    lassign [dict get $results offset] verdict rung values
    set reason [expr {$verdict eq "ok" ? "" : [join $values "; "]}]
    lassign $sweep from to step
    set expected [expr {int(round(($to - $from) / $step)) + 1}]
    if {$reason eq "" && [dict get $values sweep_points] != $expected} {
        set reason "the sweep has [dict get $values sweep_points] points, not $expected"
    }
    set path [file join [lindex [dict get $cases offset] 0] offset.$rung.txt]
    if {$reason eq "" && [catch {offset {*}[waveform $path 2] [dict get $options vdd]} vid]} {
        set reason $vid
    }
    if {$reason ne ""} {
        return [list [dict create offset_mv [list "" $reason] offset_signed_mv [list "" $reason]] {}]
    }
    return [list [dict create offset_mv [list [expr {abs($vid) * 1e3}] $rung] \
        offset_signed_mv [list [expr {$vid * 1e3}] $rung]] {}]
}

proc rx::measure_offset {options} {
    offset_figures $options {*}[run_offset $options]
}

# The offset for the worst-case check.
proc rx::offset_check {options cases results} {
    set value [lindex [dict get [lindex [offset_figures $options $cases $results] 0] offset_mv] 0]
    dict create offset_mv [recheck::one_run $value offset]
}

# REPORT
proc rx::report {out options measured} {
    variable conditions
    variable names
    variable settle_bits
    variable sweep
    variable sweep_vcm
    lassign $measured figures lines
    foreach line $lines {puts $out $line}
    set misses {}
    if {[dict get $options measure] eq "prbs"} {
        set order $names
    } else {
        set order {offset_mv offset_signed_mv}
    }
    foreach name $order {
        lassign [dict get $figures $name] value note
        if {$value eq ""} {
            lappend misses $name
            puts $out "no figure $name: $note"
            continue
        }
        puts $out "$name = [format %.6g $value]"
        puts $out "$name: $note"
    }
    if {[dict get $options measure] eq "prbs"} {
        dict for {condition facts} $conditions {
            puts $out "$condition: [format %g [expr {[dict get $facts vid] * 1e3}]] mV differential about\
                [dict get $facts vcm] V"
        }
        puts $out "rates from the first [llength [dict get $options sent]] bits of [dict get $options pattern],\
            read at the bit centre after each condition's delay, the first $settle_bits dropped"
        puts $out "currents of the receiver alone with inp high in the fast condition;\
            cin_ff per pin at 1 GHz with inp and inn in antiphase about those levels, cin_balanced_ff about\
            [dict get $conditions fast vcm] V"
    } else {
        lassign $sweep from to step
        puts $out "vid swept from [expr {$from * 1e3}] to [expr {$to * 1e3}] mV in [expr {$step * 1e3}] mV steps\
            about $sweep_vcm V; offset where out crosses vdd/2"
    }
    if {[llength $misses]} {
        puts $out "listed misses: [join $misses {, }]"
        return 1
    }
    return 0
}

# RUN
proc rx::main {argv} {
    set options [options $argv]
    file mkdir [dict get $options dir]
    set limits [recheck::limits [dict get $options config]]
    if {[dict get $options measure] eq "prbs"} {
        lassign [run_prbs $options] cases results delays
        set code [report stdout $options [prbs_figures $options $cases $results $delays]]
        recheck::run stdout [recheck::bench_rows $limits rx] $cases $results \
            [list rx::rate_figures $options $cases $delays] [pulse::cores] [dict get $options steps]
    } else {
        lassign [run_offset $options] cases results
        set code [report stdout $options [offset_figures $options $cases $results]]
        recheck::run stdout [recheck::bench_rows $limits offset] $cases $results \
            [list rx::offset_check $options $cases] 1 [dict get $options steps]
    }
    return $code
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rx::main $argv} code]} {
        puts stderr $code
        exit 2
    }
    exit $code
}
