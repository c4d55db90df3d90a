package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools slice_template.tcl]

proc spec_template_rows {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set inside 0
    foreach line $lines {
        if {[string match "#*" $line]} {
            set inside [expr {$line eq "## Slice template"}]
            continue
        }
        if {!$inside || ![string match "| *" $line]} continue
        if {[string match "|---*" $line] || [string match "| Item |*" $line] ||
            [string match "| Net |*" $line]} continue
        lappend rows $line
    }
    return $rows
}

test template-1 {the spec's template tables equal what the kit's LEF gives} -body {
    expr {[spec_template_rows [file join $root doc spec.md]] eq [template::rows ihp-sg13g2]}
} -result 1

test template-2 {the slice is 80 by 180 um on sg13g2_ioSite} -body {
    lrange [template::rows ihp-sg13g2] 0 2
} -result {{| Width | 80.000 um |} {| Height | 180.000 um |} {| Site | sg13g2_ioSite, symmetry R90 |}}

test template-3 {a missing LEF fails} -body {
    template::rows ihp-sg13g2 [file join $root tests cases no_such.lef]
} -returnCodes error -match glob -result "cannot read LEF*"

test template-4 {a garbled LEF fails} -body {
    template::rows ihp-sg13g2 [file join $root tests cases garbled_io.lef]
} -returnCodes error -match glob -result "unparsed SIZE line*"

test template-5 {an unknown kit fails} -body {
    template::rows nokit
} -returnCodes error -match glob -result "unknown kit 'nokit'*"

test template-6 {the command exits 1 on an unknown kit} -body {
    catch {exec tclsh [file join $root tools slice_template.tcl] --kit nokit 2>@1} message
    set message
} -match glob -result "*unknown kit 'nokit'*"

proc spec_track_rows {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    set inside 0
    foreach line $lines {
        if {[string match "#*" $line]} {
            set inside [expr {$line eq "### Core pins and tracks"}]
            continue
        }
        if {$inside && [string match "| *" $line] && ![string match "| Layer |*" $line]} {
            lappend rows $line
        }
    }
    return $rows
}

test template-7 {the spec's core pin track equals the platform's Metal2 grid} -body {
    expr {[spec_track_rows [file join $root doc spec.md]] eq [template::track_rows ihp-sg13g2]}
} -result 1

test template-8 {a missing track file fails} -body {
    template::track_rows ihp-sg13g2 [file join $root tests cases no_such_tracks.tcl]
} -returnCodes error -match glob -result "cannot read tracks*"

test template-9 {a garbled Metal2 track line fails} -body {
    template::track_rows ihp-sg13g2 [file join $root tests cases garbled_tracks.tcl]
} -returnCodes error -match glob -result "unparsed Metal2 line*"

test template-10 {an unknown kit fails for the tracks too} -body {
    template::track_rows nokit
} -returnCodes error -match glob -result "unknown kit 'nokit'*"

cleanupTests
