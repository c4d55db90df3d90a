package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches term.tcl]
source [file join $root benches lib corners.tcl]
source [file join $root tests lib solvers.tcl]
set work [file join $root build tests term]
file delete -force $work
file mkdir $work
set header [corners::header [file join $work header.spice] tt]
set cases [file join $root tests cases]
set schematic [file join $root build xschem isr_term100.spice]

proc measure_of {name netlist} {
    term::measure [term::options [list --header $::header --dir [file join $::work $name] --netlist $netlist]]
}

proc value_of {figures name} {
    lassign [dict get $figures $name] value how
    if {$value eq ""} {error "no $name: $how"}
    return $value
}

# The bench as signoff runs it: {exit output}.
proc bench {environment args} {
    set code [catch {exec env {*}$environment tclsh [file join $::root benches term.tcl] {*}$args 2>@1} output options]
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

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# KIT PARAMETERS
# rppd sheet resistance at res_typ and the contact resistance per um of
# width, from the kit's model files
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
regexp {\.LIB res_typ.*?rsh_rppd\s*=\s*([0-9.eE+-]+)\s} [read_file [file join $models cornerRES.lib]] -> sheet
regexp {\.subckt rppd .*?rzspec=([0-9.eE+-]+)\s} [read_file [file join $models resistors_mod.lib]] -> rzspec
regexp {\.param cap_carea = ([0-9.eE+-]+)} [read_file [file join $models cornerCAP.lib]] -> carea
regexp {CJSW=([0-9.eE+-]+)} [read_file [file join $models capacitors_mod.lib]] -> cjsw

# sizes from the schematic, in um
proc sizes {device} {
    if {![regexp -line "^X$device \[^\\n\]* w=(\[0-9.eE+-\]+) l=(\[0-9.eE+-\]+)" [read_file $::schematic] -> w l]} {
        error "no $device in $::schematic"
    }
    list [expr {$w * 1e6}] [expr {$l * 1e6}]
}
lassign [sizes R1] leg_w leg_l
lassign [sizes C1] cap_w cap_l

# HAND CHECKS
set drawn [measure_of drawn $schematic]

test term-1 {the kit's parameters are read whole} -body {
    list $sheet $rzspec $carea $cjsw
} -result {260.0 35e-6 1.5E-15 40E-18}

# 260 ohm per square over l / (w + 6 nm), and 35 ohm um over w at each end
test term-2 {rdiff at tt against two legs of sheet resistance times squares plus two contacted ends} -body {
    set leg [expr {$sheet * $leg_l / ($leg_w + 0.006) + 2 * $rzspec * 1e6 / $leg_w}]
    within [value_of $drawn rdiff_ohm] [expr {2 * $leg}] 0.01
} -result 1

test term-3 {the centre tap against two cap_cmim of area and perimeter capacitance} -body {
    set each [expr {$carea * $cap_w * $cap_l + $cjsw * 2 * ($cap_w + $cap_l)}]
    within [value_of $drawn ct_cap_pf] [expr {2 * $each * 1e12}] 0.01
} -result 1

test term-4 {the common-mode impedance against the legs in parallel in series with the capacitor} -body {
    set r [expr {[value_of $drawn rdiff_ohm] / 4.0}]
    set x [expr {1.0 / (2 * acos(-1) * 1e9 * [value_of $drawn ct_cap_pf] * 1e-12)}]
    within [value_of $drawn cm_impedance_1ghz_ohm] [expr {hypot($r, $x)}] 0.02
} -result 1

test term-5 {the 1 GHz differential figure stays near the DC figure} -body {
    within [value_of $drawn rdiff_1ghz_ohm] [value_of $drawn rdiff_ohm] 0.02
} -result 1

test term-6 {the schematic carries the generator's sizes} -body {
    set text [read_file [file join $root magic isr_term100.tcl]]
    regexp -line {^set leg_w (\S+)} $text -> gen_w
    regexp -line {^set leg_l (\S+)} $text -> gen_l
    regexp -line {^set cap_side (\S+)} $text -> gen_side
    list [expr {$gen_w == $leg_w}] [expr {$gen_l == $leg_l}] [expr {$gen_side == $cap_w}] [expr {$gen_side == $cap_l}]
} -result {1 1 1 1}

# LIMITS
# Stand-in legs just past each end of the locked row: the bench's parallel
# 1 Mohm and its rounding must not pull either figure back inside.
set limits [read_file [file join $root signoff isr.limits.toml]]
regexp {name = "term_rdiff"\s+figure = "term.rdiff_ohm"\s+min = (\S+)\s+max = (\S+)} $limits -> low high

test term-7 {115.1 ohm reads over the row's maximum, and 84.9 ohm under its minimum} -body {
    set over [value_of [measure_of high [file join $cases term_high.spice]] rdiff_ohm]
    set under [value_of [measure_of low [file join $cases term_low.spice]] rdiff_ohm]
    list [expr {$over > $high}] [expr {$under < $low}] [format %.2f $over] [format %.2f $under]
} -result {1 1 115.09 84.89}

# Legs of 40 and 60 ohm with 10 pF: the centre tap moves with the signal,
# so the differential figure is worked out with the tap's admittance y.
proc unequal_hand {} {
    set g1 [expr {1 / 40.0}]
    set g2 [expr {1 / 60.0}]
    set b [expr {2 * acos(-1) * 1e9 * 10e-12}]
    # tap voltage vc = 0.5 (g1 - g2) / (g1 + g2 + j b)
    set den [expr {($g1 + $g2) ** 2 + $b ** 2}]
    set vc_re [expr {0.5 * ($g1 - $g2) * ($g1 + $g2) / $den}]
    set vc_im [expr {-0.5 * ($g1 - $g2) * $b / $den}]
    # differential current (ip - in) / 2
    set i_re [expr {(0.5 * ($g1 + $g2) - $vc_re * ($g1 - $g2)) / 2 + 1e-6}]
    set i_im [expr {-$vc_im * ($g1 - $g2) / 2}]
    set diff [expr {1 / hypot($i_re, $i_im)}]
    set common [expr {hypot(24.0, 1 / $b)}]
    list [format %.3f 99.990] [format %.3f $diff] 10.000 [format %.3f $common]
}

test term-8 {unequal legs give the same figures in both orders, as worked by hand} -body {
    set one [measure_of unequal [file join $cases term_unequal.spice]]
    set two [measure_of swapped [file join $cases term_unequal_swapped.spice]]
    set result {}
    foreach name $term::names hand [unequal_hand] {
        lappend result [expr {[format %.3f [value_of $one $name]] == $hand && [format %.3f [value_of $two $name]] == $hand
            ? "$name ok" : "$name [value_of $one $name] [value_of $two $name] against $hand"}]
    }
    set result
} -result {{rdiff_ohm ok} {rdiff_1ghz_ohm ok} {ct_cap_pf ok} {cm_impedance_1ghz_ohm ok}}

# OPEN LEG
test term-9 {an open leg prints the parallel 1 Mohm, far over the row} -body {
    lassign [bench [list SIGNOFF_HEADER=$header SIGNOFF_DIR=[file join $work open] \
        SIGNOFF_NETLIST=[file join $cases term_open_leg.spice]]] code output
    regexp -line {^rdiff_ohm = (\S+)$} $output -> value
    list $code [expr {$value > 0.99e6}]
} -result {0 1}

# COMMAND
test term-10 {run as signoff runs it, from its variables} -body {
    lassign [bench [list SIGNOFF_HEADER=$header SIGNOFF_DIR=[file join $work signoff] \
        SIGNOFF_NETLIST=[file join $cases term_unequal.spice]]] code output
    list $code [regexp -all -inline -line {^\S+ = \S+$} $output]
} -result {0 {{rdiff_ohm = 99.99} {rdiff_1ghz_ohm = 97.1611} {ct_cap_pf = 10} {cm_impedance_1ghz_ohm = 28.7976} {recheck_apart_pct = 0.000000}}}

test term-11 {a netlist ngspice cannot read fails the command, each figure listed} -body {
    lassign [bench {} --header $header --dir [file join $work garbled] \
        --netlist [file join $cases term_garbled.spice]] code output
    list $code [regexp -inline -line {^listed misses.*$} $output] [regexp -all -line {^\S+ = } $output]
} -result {1 {{listed misses: rdiff_ohm, rdiff_1ghz_ohm, ct_cap_pf, cm_impedance_1ghz_ohm}} 0}

test term-12 {a subcircuit with no .ends fails} -body {
    bench {} --header $header --dir [file join $work unended] --netlist [file join $cases term_unended.spice]
} -match glob -result {2 {netlist: isr_term100 has no .ends in *term_unended.spice}}

test term-13 {a subcircuit without the ct port fails} -body {
    bench {} --header $header --dir [file join $work no_ct] --netlist [file join $cases term_no_ct.spice]
} -result {2 {netlist: isr_term100 has ports padp padn iovss, not padp padn ct iovss}}

test term-14 {a missing netlist fails} -body {
    bench {} --header $header --dir $work --netlist [file join $work none.spice]
} -match glob -result {2 {term: cannot read */none.spice}}

test term-15 {no header given fails} -body {
    bench {} --dir $work --netlist [file join $cases term_unequal.spice]
} -result {2 {term: no header given}}

# SOLVERS
test term-solvers {the termination's schematic on KLU and on the default solver: every printed figure within 0.1%} -body {
    solvers::both [file join $root benches term.tcl] term [list --header $header --dir [file join $work solvers] \
        --netlist $schematic]
} -result {0 0 4 {}}

cleanupTests
