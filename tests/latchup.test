package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python"}]
set cases [file join $root tests cases latchup]
set work [file join $root build tests latchup]
set kit $env(PDK_ROOT)
file delete -force $work
file mkdir $work

# Runs the check, which fails with its message alone.
proc check {args} {
    if {[catch {exec $::python [file join $::root tools latchup.py] {*}$args 2>@1} output]} {
        error [string map {"\nchild process exited abnormally" ""} $output]
    }
    return $output
}

# Draws a case into a GDS of cell 'top' and runs the check on it.
proc latchup {name} {
    set gds [file join $::work $name.gds]
    exec $::python [file join $::root tests lib rects_gds.py] [file join $::cases $name.txt] $gds top
    check $gds top
}

# LIMIT
# The tie's edge is at x = 0.3 um. N+Activ to x = 20.2 um stands 19.9 um from
# it, and to 20.4 um stands 20.1 um, whose last 0.1 x 5 um (0.5 um2, centre
# 20.35 2.5) is past the 20 um of LU.b and is covered at the next step.
test latchup-1 {N+Activ 19.9 um from a tie holds} -body {
    latchup near
} -result {latchup: top: LU.b holds, every part of N+Activ outside NWell within 20.0 um of a substrate tie (rule 20.0 um)}

test latchup-2 {N+Activ 20.1 um from a tie fails, with the part past the rule} -body {
    latchup far
} -returnCodes error -result {latchup: top: LU.b fails, 1 part of N+Activ outside NWell over 20.0 um from a substrate tie (0.50 um2, the farthest within 20.5 um) at (20.35, 2.50)}

# WELLS
test latchup-3 {P+Activ in an NWell is no substrate tie} -body {
    latchup tie_in_nwell
} -returnCodes error -result {latchup: top: LU.b fails, 1 part of N+Activ outside NWell over 20.0 um from a substrate tie (12.50 um2, no substrate tie) at (3.75, 2.50)}

test latchup-4 {N+Activ in an NWell is not judged} -body {
    latchup nplus_in_nwell
} -result {latchup: top: LU.b holds, with no N+Activ outside NWell}

# FARTHEST
# 25 and 30 um from the tie on either side: both parts fail, 75 um2 in all,
# and the farther sets the figure in either order.
test latchup-5 {the farther of two parts sets the figure, the farther on the left} -body {
    latchup two
} -returnCodes error -result {latchup: top: LU.b fails, 2 parts of N+Activ outside NWell over 20.0 um from a substrate tie (75.00 um2, the farthest within 30.0 um) at (-25.00, 2.50), (22.80, 2.50)}

test latchup-6 {the farther of two parts sets the figure, the farther on the right} -body {
    latchup two_swapped
} -returnCodes error -result {latchup: top: LU.b fails, 2 parts of N+Activ outside NWell over 20.0 um from a substrate tie (75.00 um2, the farthest within 30.0 um) at (-22.50, 2.50), (25.30, 2.50)}

# INPUTS
test latchup-7 {a cell with no Activ fails} -body {
    latchup no_activ
} -returnCodes error -result {latchup: cell top has no Activ}

test latchup-8 {a missing GDS fails} -body {
    check [file join $work missing.gds] top
} -returnCodes error -match glob -result {latchup: cannot read GDS '*missing.gds'}

test latchup-9 {a garbled GDS fails} -body {
    check [file join $root tests cases garbled_stream.txt] top
} -returnCodes error -match glob -result {latchup: unreadable GDS '*garbled_stream.txt'*}

test latchup-10 {a cell that the GDS lacks fails} -body {
    latchup near
    check [file join $work near.gds] other
} -returnCodes error -match glob -result {latchup: cell other not found in '*near.gds'}

test latchup-11 {a kit without the rule fails} -body {
    latchup near
    set ::env(PDK_ROOT) [file join $work nokit]
    check [file join $work near.gds] top
} -cleanup {
    set ::env(PDK_ROOT) $kit
} -returnCodes error -match glob -result {latchup: no LU_b rule in '*nokit/ihp-sg13g2/*sg13g2_tech_default.json'*}

cleanupTests
