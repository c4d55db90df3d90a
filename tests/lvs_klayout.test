package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set lvs_script [file join $root tools lvs_klayout.tcl]
set lvs_cases [file join $root tests cases]
set lvs_runs [file join $root build tests lvs_klayout]
set lvs_gds [file join $root build gds isr_esd_dual.gds]
set lvs_netlist [file join $root build xschem lvs isr_esd_dual.spice]
source $lvs_script

proc lvs_klayout {args} {
    set status [catch {exec [info nameofexecutable] $::lvs_script {*}$args 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error $output
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

# The deck runs on the cell that `make` built, so these tests fail rather than
# skip when its GDS or LVS netlist is missing.
proc built {args} {
    foreach path $args {
        if {![file isfile $path]} {
            error "run make first: '$path' is missing"
        }
    }
}

# DECK RUNS
test lvs-1 {the built cell matches its schematic} -setup {
    built $lvs_gds $lvs_netlist
} -body {
    lvs_klayout --gds $lvs_gds --netlist $lvs_netlist --run-dir [file join $lvs_runs match] isr_esd_dual
} -result {0 {isr_esd_dual match: diodevdd_4kv 4/4, diodevss_4kv 3/3, ntap1 1/1 (layout/schematic)}}

test lvs-2 {a missing GDS fails} -body {
    lvs_klayout --gds [file join $lvs_cases no_such.gds] --netlist $lvs_netlist \
        --run-dir [file join $lvs_runs no_gds] isr_esd_dual
} -result [list 1 "isr_esd_dual error: cannot read GDS '[file join $lvs_cases no_such.gds]'"]

test lvs-3 {a missing netlist fails} -setup {
    built $lvs_gds
} -body {
    lvs_klayout --gds $lvs_gds --netlist [file join $lvs_cases no_such.spice] \
        --run-dir [file join $lvs_runs no_netlist] isr_esd_dual
} -result [list 1 "isr_esd_dual error: cannot read netlist '[file join $lvs_cases no_such.spice]'"]

test lvs-4 {a schematic with one diode left out fails} -setup {
    built $lvs_gds
} -body {
    lassign [lvs_klayout --gds $lvs_gds --netlist [file join $lvs_cases isr_esd_dual_one_missing.spice] \
        --run-dir [file join $lvs_runs one_missing] isr_esd_dual] code output
    list $code [lindex [split $output \n] 0]
} -result {1 {isr_esd_dual mismatch: diodevdd_4kv 4/3, diodevss_4kv 3/3, ntap1 1/1 (layout/schematic)}}

test lvs-5 {a garbled netlist fails} -setup {
    built $lvs_gds
} -body {
    lvs_klayout --gds $lvs_gds --netlist [file join $lvs_cases garbled_netlist.spice] \
        --run-dir [file join $lvs_runs garbled] isr_esd_dual
} -match glob -result "1 {isr_esd_dual error: the deck failed with exit code 1: *Can't find a value*}"

test lvs-9 {isr_esd_sec matches its schematic, rppd included} -setup {
    set sec_gds [file join $root build gds isr_esd_sec.gds]
    set sec_netlist [file join $root build xschem lvs isr_esd_sec.spice]
    built $sec_gds $sec_netlist
} -body {
    lvs_klayout --gds $sec_gds --netlist $sec_netlist --run-dir [file join $lvs_runs sec_match] isr_esd_sec
} -result {0 {isr_esd_sec match: diodevdd_2kv 1/1, diodevss_2kv 1/1, ntap1 1/1, rppd 1/1 (layout/schematic)}}

# RESULT READING
test lvs-6 {a garbled result database fails} -body {
    lvs::read_lvsdb [file join $lvs_cases garbled.lvsdb]
} -returnCodes error -match glob -result "unparsed LVS database *unbalanced parentheses"

test lvs-7 {a log that claims a match the database does not hold fails} -setup {
    set source [file join $lvs_runs one_missing isr_esd_dual.lvsdb]
    if {![file isfile $source]} {
        error "lvs-4 left no database '$source'"
    }
    set forged [file join $lvs_runs forged]
    file mkdir $forged
    file copy -force $source $forged
    set channel [open [file join $forged isr_esd_dual.log] w]
    puts $channel "INFO : Congratulations! Netlists match."
    close $channel
} -body {
    lvs::read_result isr_esd_dual $forged isr_esd_dual
} -returnCodes error -result "the log reports a match that the database does not"

test lvs-8 {a log with no verdict line fails} -setup {
    set empty [file join $lvs_runs no_verdict]
    file mkdir $empty
    set channel [open [file join $empty isr_esd_dual.log] w]
    puts $channel "Starting SG13G2 LVS runset"
    close $channel
} -body {
    lvs::read_result isr_esd_dual $empty isr_esd_dual
} -returnCodes error -match glob -result "no verdict line in *"

cleanupTests
