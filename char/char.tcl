set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib pulse.tcl]
source [file join $root benches lib netlist.tcl]
source [file join $root benches lib waveform.tcl]

namespace eval char {
    variable cell isr_rx_lvds
    variable ports {inp inn out ibias vdd33 vdd iovss}
    variable bias_cell isr_bias

    # TABLE INDEX
    # input_net_transition: 20 to 80% of the differential edge, in ns;
    # total_output_net_capacitance in pF. The Verilog delays are taken at
    # the nominal point, a grid point.
    variable slews {0.05 0.1 0.2 0.5 1.0}
    variable loads {0.005 0.01 0.02 0.05 0.1}
    variable nominal {0.1 0.02}

    # LVDS levels: 350 mV about 1.2 V, inn in antiphase
    variable low 1.025
    variable high 1.375

    # kit model sections, supplies and temperature of each corner
    variable corners {
        tt {process 1 vdd 1.2 vdd33 3.3 temp 25
            sections {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
                      cornerCAP.lib cap_typ cornerHBT.lib hbt_typ cornerDIO.lib dio_tt}}
        ss {process 1 vdd 1.08 vdd33 3.0 temp 125
            sections {cornerMOSlv.lib mos_ss cornerMOShv.lib mos_ss cornerRES.lib res_wcs
                      cornerCAP.lib cap_wcs cornerHBT.lib hbt_typ cornerDIO.lib dio_ss}}
        ff {process 1 vdd 1.32 vdd33 3.6 temp -40
            sections {cornerMOSlv.lib mos_ff cornerMOShv.lib mos_ff cornerRES.lib res_bcs
                      cornerCAP.lib cap_bcs cornerHBT.lib hbt_typ cornerDIO.lib dio_ff}}
    }

    # TRANSIENT
    # One run per grid point: inp rises at start and falls one half period
    # later, each edge a straight ramp of slew / 0.6 on both pins.
    variable start 0.2e-9
    variable half 10e-9
    variable settle 0.5e-9 ;# out must settle this long before a run ends
    variable tmax 20e-12
    # the output's edge is some 30 ps long, so the time step follows the
    # truncation error closely rather than a small largest step over the run
    variable accuracy ".options reltol=1e-3 trtol=0.15 chgtol=1e-16"
    variable tstep 1e-12
    variable step_limit 400000
}

# OPTIONS
proc char::options {argv} {
    variable corners
    set options [dict create corner tt netlist build/extracted/isr_rx_lvds.spice \
        bias build/extracted/isr_bias.spice lef lef/isr_rx_lvds.lef out "" dir "" jobs "" \
        tmax $char::tmax points all]
    foreach {flag value} $argv {
        set key [string range $flag 2 end]
        if {[string range $flag 0 1] ne "--" || ![dict exists $options $key]} {
            error "char: unknown option $flag"
        }
        dict set options $key $value
    }
    if {[llength $argv] % 2} {error "char: option [lindex $argv end] has no value"}
    set corner [dict get $options corner]
    if {![dict exists $corners $corner]} {error "char: unknown corner '$corner'"}
    foreach key {netlist bias lef} {
        set path [file normalize [dict get $options $key]]
        if {![file readable $path]} {error "char: cannot read $path"}
        dict set options $key $path
    }
    if {[dict get $options dir] eq ""} {dict set options dir build/char/$corner}
    dict set options dir [file normalize [dict get $options dir]]
    if {[dict get $options out] ne ""} {dict set options out [file normalize [dict get $options out]]}
    if {[dict get $options jobs] eq ""} {dict set options jobs [pulse::cores]}
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs <= 0} {error "char: not a job count: '$jobs'"}
    set tmax [dict get $options tmax]
    if {![string is double -strict $tmax] || $tmax <= 0 || $tmax > 50e-12} {
        error "char: largest step '$tmax' is not a time in (0, 50 ps]"
    }
    return $options
}

# The cell and its bias from their extracted netlists, checked for ports and values.
proc char::read_cells {options} {
    variable cell
    variable ports
    variable bias_cell
    set cells [dict create]
    foreach {key name expected} [list netlist $cell $ports bias $bias_cell {ibias vdd33 iovss}] {
        set found [netlist::read [dict get $options $key]]
        netlist::check_values $found
        if {![dict exists $found $name]} {error "char: no subcircuit $name in [dict get $options $key]"}
        if {[dict get $found $name ports] ne $expected} {
            error "char: $name has ports '[dict get $found $name ports]', not '$expected'"
        }
        set cells [dict merge $cells $found]
    }
    return $cells
}

proc char::corner {options key} {
    variable corners
    return [dict get $corners [dict get $options corner] $key]
}

proc char::header {options} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines {}
    foreach {file section} [corner $options sections] {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".temp [corner $options temp]"
    return [join $lines \n]
}

# DECKS
proc char::circuit {options inp inn load} {
    set lines [list ".include [dict get $options netlist]" ".include [dict get $options bias]" \
        "xdut inp inn out ibias vdd33 vdd iovss isr_rx_lvds" \
        "xbias ibias vdd33 iovss isr_bias" \
        "Vvdd33 vdd33 0 [corner $options vdd33]" \
        "Vvdd vdd 0 [corner $options vdd]" \
        "Viovss iovss 0 0" \
        "Vinp inp 0 $inp" \
        "Vinn inn 0 $inn" \
        "Cload out 0 $load"]
    return [join $lines \n]
}

# Both pins' sources for one edge: inp rises (or falls) at start, inn the
# mirror image, each a straight ramp of slew / 0.6.
proc char::drive {slew edge} {
    variable low
    variable high
    variable start
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set times [list 0 $start [expr {$start + $ramp}]]
    set sources {}
    set pair [expr {$edge eq "rise" ? [list $low $high] : [list $high $low]}]
    foreach {from to} [concat $pair [lreverse $pair]] {
        set levels [list $from $from $to]
        set points {}
        foreach time $times level $levels {lappend points [format "%.6e %.4f" $time $level]}
        lappend sources "pwl([join $points { }])"
    }
    return $sources
}

# Each edge runs from the operating point of the state before it, because
# the common-mode loop takes nanoseconds to settle and a slow edge's delay
# follows its offset.
proc char::transient_deck {options slew load edge rung steps} {
    variable tstep
    variable step_limit
    if {$steps eq ""} {set steps $step_limit}
    lassign [drive $slew $edge] inp inn
    set lines [list "* char: [dict get $options corner], out $edge, slew $slew ns, load $load pF" \
        [header $options] [circuit $options $inp $inn ${load}p] [pulse::options $rung] $char::accuracy \
        ".control" "set num_threads=1" \
        "save v(inp) v(out) i(vvdd33) i(vvdd) i(vinp) i(vinn)" "stop after $steps" \
        "tran $tstep [stop] 0 [dict get $options tmax]" \
        "let pulse_points = length(time)" \
        "let pulse_end = time\[pulse_points - 1\]" \
        "echo \"pulse_end = \$&pulse_end\"" \
        "echo \"pulse_points = \$&pulse_points\"" \
        "set wr_singlescale" "set numdgt=15" \
        "wrdata wave.$rung.txt v(inp) v(out) i(vvdd33) i(vvdd) i(vinp) i(vinn)" \
        "quit" ".endc" ".end"]
    return [join $lines \n]\n
}

proc char::stop {} {
    variable start
    variable half
    return [expr {$start + $half}]
}

# Each state's operating point: the currents of every source.
proc char::static_deck {options state rung steps} {
    variable low
    variable high
    lassign [expr {$state ? [list $high $low] : [list $low $high]}] inp inn
    set lines [list "* char: [dict get $options corner], inp at $inp V, inn at $inn V" \
        [header $options] [circuit $options $inp $inn 1f] [pulse::options $rung] \
        ".control" "set num_threads=1" "op" \
        "let i_vdd33 = i(vvdd33)" "let i_vdd = i(vvdd)" "let i_inp = i(vinp)" "let i_inn = i(vinn)"]
    foreach name {i_vdd33 i_vdd i_inp i_inn} {lappend lines "echo \"$name = \$&$name\""}
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# WAVEFORMS
proc char::waveform {path columns} {
    return [waveform::read $path $columns char]
}

# First time after 'after' that values cross level in direction (rise or fall).
proc char::crossing {times values level direction after} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set tb [lindex $times $i]
        if {$tb <= $after} continue
        set a [expr {[lindex $values $i-1] - $level}]
        set b [expr {[lindex $values $i] - $level}]
        if {$direction eq "rise" ? ($a < 0 && $b >= 0) : ($a > 0 && $b <= 0)} {
            set ta [lindex $times $i-1]
            return [expr {$ta + $a / ($a - $b) * ($tb - $ta)}]
        }
    }
    error "char: no [expr {$direction eq "rise" ? "rising" : "falling"}] crossing of [format %.4g $level] V after [format %.4g $after] s"
}

# Trapezoidal integral of values over times from t0 to t1, interpolated at both ends.
proc char::integral {times values t0 t1} {
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end] || $t1 <= $t0} {
        error "char: no waveform over [format %.4g $t0] to [format %.4g $t1] s"
    }
    set sum 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set ta [lindex $times $i-1]
        set tb [lindex $times $i]
        if {$tb <= $t0 || $ta >= $t1 || $tb == $ta} continue
        set va [lindex $values $i-1]
        set vb [lindex $values $i]
        set slope [expr {($vb - $va) / ($tb - $ta)}]
        set from [expr {max($ta, $t0)}]
        set to [expr {min($tb, $t1)}]
        set sum [expr {$sum + ($to - $from) * ($va + $slope * (($from + $to) / 2 - $ta))}]
    }
    return $sum
}

# FIGURES OF ONE EDGE
# The delay runs from the inputs' crossing (the ramp's middle) to out at
# half of vdd, the transition from 20 to 80% of vdd. The edge's energy is
# kept as what vdd33 and vdd deliver from the ramp's start to the run's end,
# and the pin capacitance as each input's charge over the swing.
proc char::edge {options slew load edge path} {
    variable start
    variable settle
    variable low
    variable high
    lassign [waveform $path 7] times inp out i33 ivdd iinp iinn
    set vdd [corner $options vdd]
    set vdd33 [corner $options vdd33]
    set end [stop]
    set power {}
    foreach a $i33 b $ivdd {lappend power [expr {-($vdd33 * $a + $vdd * $b)}]}

    set ramp [expr {$slew * 1e-9 / 0.6}]
    set middle [expr {$start + $ramp / 2}]
    set cross [crossing $times $out [expr {0.5 * $vdd}] $edge $start]
    set first [crossing $times $out [expr {($edge eq "rise" ? 0.2 : 0.8) * $vdd}] $edge $start]
    set last [crossing $times $out [expr {($edge eq "rise" ? 0.8 : 0.2) * $vdd}] $edge $start]
    if {$last > $end - $settle} {
        error "char: out has not settled before the run's end, out $edge at slew $slew ns, load $load pF"
    }
    set figures [dict create delay [expr {($cross - $middle) * 1e9}] \
        transition [expr {($last - $first) * 1e9}] \
        supplied [integral $times $power $start $end] span [expr {$end - $start}]]
    foreach pin {inp inn} current [list $iinp $iinn] {
        # a source's current flows into its + node, so the pin takes its negative
        set charge [expr {-[integral $times $current 0 $end]}]
        dict set figures cap_$pin [expr {abs($charge) / ($high - $low) * 1e12}]
    }
    return $figures
}

# The energy of an edge, less the load's C vdd^2 where the edge charges it
# and less the static power of the state before and after. The receiver's
# static power changes with state when its comparator switches, which the
# output's crossing follows by the buffer's delay, and which the load does
# not move. The split is therefore taken at the crossing with the smallest
# load of the same slew.
proc char::energy {options result slew load edge} {
    variable loads
    set vdd [corner $options vdd]
    set point [dict get $result points [point_key $slew $load]]
    set split [expr {[dict get $result points [point_key $slew [lindex $loads 0]] delay_$edge] * 1e-9
        + $slew * 1e-9 / 1.2}]
    lassign [expr {$edge eq "rise" ? {0 1} : {1 0}}] before after
    set p_before [dict get $result leakage $before supplies]
    set p_after [dict get $result leakage $after supplies]
    set span [dict get $point span_$edge]
    set energy [expr {[dict get $point supplied_$edge] - $p_before * $split - $p_after * ($span - $split)}]
    if {$edge eq "rise"} {set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]}
    return [expr {$energy * 1e12}]
}

# RUNS
proc char::point_key {slew load} {return "s${slew}_c${load}"}

proc char::run {options} {
    variable slews
    variable loads
    variable nominal
    check_index slew $slews
    check_index load $loads
    read_cells $options
    set folder [dict get $options dir]
    file mkdir $folder

    set grid {}
    switch -- [dict get $options points] {
        all {foreach slew $slews {foreach load $loads {lappend grid $slew $load}}}
        nominal {set grid [list [lindex $nominal 0] [lindex $loads 0] {*}$nominal]}
        default {error "char: unknown points '[dict get $options points]', not all or nominal"}
    }

    set cases [dict create]
    foreach {slew load} $grid {
        foreach edge {rise fall} {
            set key [point_key $slew $load]_$edge
            dict set cases $key [list [file join $folder $key] \
                [list char::transient_deck $options $slew $load $edge] {} [stop]]
        }
    }
    set transients [pulse::ladder $cases [dict get $options jobs]]

    set cases [dict create]
    foreach state {0 1} {
        dict set cases state$state [list [file join $folder state$state] [list char::static_deck $options $state] \
            {i_vdd33 i_vdd i_inp i_inn}]
    }
    set statics [pulse::ladder $cases [dict get $options jobs] "" $pulse::static_ladder]

    set result [dict create corner [dict get $options corner] points {} leakage {}]
    set misses {}
    foreach state {0 1} {
        lassign [dict get $statics state$state] verdict rung values
        if {$verdict ne "ok"} {
            lappend misses "state$state: [join $values {; }]"
            continue
        }
        set inp [expr {$state ? $char::high : $char::low}]
        set inn [expr {$state ? $char::low : $char::high}]
        set supplies [expr {-[corner $options vdd33] * [dict get $values i_vdd33]
            - [corner $options vdd] * [dict get $values i_vdd]}]
        set power [expr {$supplies - $inp * [dict get $values i_inp] - $inn * [dict get $values i_inn]}]
        dict set result leakage $state [dict create power $power supplies $supplies rung $rung]
    }
    foreach {slew load} $grid {
        set key [point_key $slew $load]
        set point [dict create slew $slew load $load]
        foreach edge {rise fall} {
            lassign [dict get $transients ${key}_$edge] verdict rung values
            if {$verdict ne "ok"} {
                lappend misses "${key}_$edge: [join $values {; }]"
                continue
            }
            if {[catch {edge $options $slew $load $edge [file join $folder ${key}_$edge wave.$rung.txt]} figures]} {
                lappend misses "${key}_$edge: $figures"
                continue
            }
            dict for {name value} $figures {dict set point ${name}_$edge $value}
            dict set point rung_$edge $rung
        }
        dict set result points $key $point
    }
    if {[llength $misses]} {error "char: [join $misses "\n  "]"}
    foreach {slew load} $grid {
        foreach edge {rise fall} {
            dict set result points [point_key $slew $load] energy_$edge [energy $options $result $slew $load $edge]
        }
    }
    return $result
}

# LIBERTY
proc char::area {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "char: no SIZE in $path"
    }
    return [format %.4f [expr {$width * $height}]]
}

proc char::row {values} {
    set words {}
    foreach value $values {lappend words [format %.5f $value]}
    return "\"[join $words {, }]\""
}

# A table's values: one row per slew, one column per load.
proc char::table {result figure} {
    variable slews
    variable loads
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            lappend row [dict get $result points [point_key $slew $load] $figure]
        }
        lappend rows [row $row]
    }
    return $rows
}

proc char::group {indent head lines} {
    set pad [string repeat " " $indent]
    set text "$pad$head \{\n"
    foreach line $lines {append text "$pad  $line\n"}
    append text "$pad\}"
    return $text
}

proc char::values {indent kind template rows} {
    set pad [string repeat " " [expr {$indent + 2}]]
    return [group $indent "$kind ($template)" [list "values ( \\\n$pad  [join $rows ", \\\n$pad  "] );"]]
}

# An index must rise from a positive first value, since the energy's split
# takes the first load as the least and a lookup needs it sorted.
proc char::check_index {name values} {
    set previous 0
    foreach value $values {
        if {![string is double -strict $value] || $value <= $previous} {
            error "char: the $name index '$values' does not rise from above 0"
        }
        set previous $value
    }
    if {[llength $values] < 2} {error "char: the $name index '$values' holds fewer than two values"}
}

proc char::liberty {options result} {
    variable slews
    variable loads
    variable cell
    check_index slew $slews
    check_index load $loads
    set corner [dict get $options corner]
    set name isr_$corner
    set vdd [corner $options vdd]
    set vdd33 [corner $options vdd33]
    set temp [corner $options temp]

    # mean over the grid of each input's charge over swing
    foreach pin {inp inn} {
        foreach edge {rise fall} {
            set sum 0.0
            foreach key [dict keys [dict get $result points]] {
                set sum [expr {$sum + [dict get $result points $key cap_${pin}_$edge]}]
            }
            set cap($pin,$edge) [expr {$sum / [dict size [dict get $result points]]}]
        }
        set cap($pin) [expr {($cap($pin,rise) + $cap($pin,fall)) / 2}]
    }
    set leak0 [expr {[dict get $result leakage 0 power] * 1e9}]
    set leak1 [expr {[dict get $result leakage 1 power] * 1e9}]

    set timing {}
    foreach related {inp inn} sense {positive_unate negative_unate} {
        set lines [list "related_pin : \"$related\";" "timing_sense : $sense;" "timing_type : combinational;"]
        foreach kind {cell_rise cell_fall rise_transition fall_transition} \
                figure {delay_rise delay_fall transition_rise transition_fall} {
            lappend lines [values 0 $kind delay_template [table $result $figure]]
        }
        lappend timing [group 6 "timing ()" [split [join $lines \n] \n]]
    }
    # both inputs switch together, so the energy is booked once, on inp
    set power [group 6 "internal_power ()" [split [join [list "related_pin : \"inp\";" \
        [values 0 rise_power power_template [table $result energy_rise]] \
        [values 0 fall_power power_template [table $result energy_fall]]] \n] \n]]

    set input_lines {}
    foreach pin {inp inn} {
        lappend input_lines [group 4 "pin ($pin)" [list "direction : input;" \
            "capacitance : [format %.5f $cap($pin)];" \
            "rise_capacitance : [format %.5f $cap($pin,rise)];" \
            "fall_capacitance : [format %.5f $cap($pin,fall)];" \
            "max_transition : [lindex $slews end];" \
            "related_power_pin : vdd33;" "related_ground_pin : iovss;"]]
    }

    set lines [list \
        "/* Generated by char/char.tcl from the extracted netlists of isr_rx_lvds and isr_bias at the $corner corner. */" \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1mA\";" \
        "  leakage_power_unit : \"1nW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : [corner $options process];" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;" \
        "  voltage_map (vdd, $vdd);" \
        "  voltage_map (vdd33, $vdd33);" \
        "  voltage_map (iovss, 0);" \
        [group 2 "operating_conditions ($name)" [list "process : [corner $options process];" \
            "temperature : $temp;" "voltage : $vdd;"]] \
        "  default_operating_conditions : $name;" \
        [group 2 "lu_table_template (delay_template)" [list "variable_1 : input_net_transition;" \
            "variable_2 : total_output_net_capacitance;" "index_1 ([row $slews]);" "index_2 ([row $loads]);"]] \
        [group 2 "power_lut_template (power_template)" [list "variable_1 : input_transition_time;" \
            "variable_2 : total_output_net_capacitance;" "index_1 ([row $slews]);" "index_2 ([row $loads]);"]] \
        "  cell ($cell) \{" \
        "    area : [area [dict get $options lef]];" \
        "    cell_leakage_power : [format %.1f [expr {($leak0 + $leak1) / 2}]];" \
        [group 4 "pg_pin (vdd)" [list "pg_type : primary_power;" "voltage_name : vdd;"]] \
        [group 4 "pg_pin (vdd33)" [list "pg_type : primary_power;" "voltage_name : vdd33;"]] \
        [group 4 "pg_pin (iovss)" [list "pg_type : primary_ground;" "voltage_name : iovss;"]] \
        [group 4 "leakage_power ()" [list "when : \"inp & !inn\";" "value : [format %.1f $leak1];"]] \
        [group 4 "leakage_power ()" [list "when : \"!inp & inn\";" "value : [format %.1f $leak0];"]] \
        {*}$input_lines \
        [group 4 "pin (ibias)" [list "direction : input;" "capacitance : 0;" \
            "related_power_pin : vdd33;" "related_ground_pin : iovss;"]] \
        "    pin (out) \{" \
        "      direction : output;" \
        "      function : \"inp & !inn\";" \
        "      max_capacitance : [lindex $loads end];" \
        "      related_power_pin : vdd;" \
        "      related_ground_pin : iovss;" \
        {*}$timing $power \
        "    \}" "  \}" "\}"]
    return [join $lines \n]\n
}

# MAIN
proc char::main {argv} {
    set options [options $argv]
    set result [run $options]
    set text [liberty $options $result]
    set out [dict get $options out]
    if {$out ne ""} {
        file mkdir [file dirname $out]
        set channel [open $out.tmp w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $out.tmp $out
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
