#!/usr/bin/env tclsh
# Reads the slice template from the kit's sg13g2_io LEF and prints it as the
# rows of the spec's template tables.

namespace eval template {}

proc template::lef_path {kit} {
    if {$kit ne "ihp-sg13g2"} {
        error "unknown kit '$kit': the slices are drawn for ihp-sg13g2 only"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) $kit libs.ref sg13g2_io lef sg13g2_io.lef]
}

# PARSE ONE MACRO
proc template::read_macro {path macro} {
    if {![file readable $path]} {
        error "cannot read LEF '$path'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set inside 0
    set pin ""
    set layer ""
    set result [dict create size {} site {} bands {}]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set key [lindex $words 0]
        if {!$inside} {
            if {$key eq "MACRO" && [lindex $words 1] eq $macro} {set inside 1}
            continue
        }
        switch -- $key {
            END {
                if {[lindex $words 1] eq $macro} {set inside 2; break}
                if {[lindex $words 1] eq $pin} {set pin ""}
            }
            SIZE {
                if {![string is double -strict [lindex $words 1]] ||
                    ![string is double -strict [lindex $words 3]]} {
                    error "unparsed SIZE line in $macro: $line"
                }
                dict set result size [list [lindex $words 1] [lindex $words 3]]
            }
            SITE {dict set result site [string trimright [lindex $words 1] ";"]}
            PIN {set pin [lindex $words 1]}
            LAYER {set layer [lindex $words 1]}
            RECT {
                if {$pin eq ""} continue
                set box [lrange $words 1 4]
                foreach value $box {
                    if {![string is double -strict $value]} {
                        error "unparsed RECT line in $macro pin $pin: $line"
                    }
                }
                dict lappend result bands [list $pin $layer {*}$box]
            }
        }
    }
    if {$inside != 2} {
        error "macro $macro not found or not closed in '$path'"
    }
    if {[dict get $result size] eq "" || [dict get $result site] eq ""} {
        error "macro $macro in '$path' has no SIZE or SITE"
    }
    return $result
}

proc template::site_symmetry {path site} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "SITE $site\\s+(.*?)END $site" $text -> body] ||
        ![regexp {SYMMETRY\s+([^;]+);} $body -> symmetry]} {
        error "site $site has no SYMMETRY in '$path'"
    }
    return [string trim $symmetry]
}

# TABLE ROWS
proc template::rows {kit {path ""}} {
    if {$path eq ""} {set path [lef_path $kit]}
    set macro [read_macro $path sg13g2_IOPadIn]
    lassign [dict get $macro size] width height
    set site [dict get $macro site]
    set rows [list \
        [format "| Width | %.3f um |" $width] \
        [format "| Height | %.3f um |" $height] \
        "| Site | $site, symmetry [site_symmetry $path $site] |"]

    # ring bands and pad pin, one row per net, layer and y range
    set seen {}
    foreach band [lsort -index 3 -real [dict get $macro bands]] {
        lassign $band net layer x0 y0 x1 y1
        if {$net ni {iovdd iovss vdd vss pad}} continue
        set row [format "| %s | %s | x %.3f to %.3f | y %.3f to %.3f |" \
            $net $layer $x0 $x1 $y0 $y1]
        if {$row ni $seen} {lappend seen $row}
    }
    return [concat $rows $seen]
}

# CORE PIN TRACKS
proc template::tracks_path {kit} {
    if {$kit ne "ihp-sg13g2"} {
        error "unknown kit '$kit': the slices are drawn for ihp-sg13g2 only"
    }
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    return [file join $::env(FLOW_HOME) platforms $kit make_tracks.tcl]
}

# The core pins sit on the platform's vertical Metal2 tracks, so a block that
# places the lane on that grid reaches them without jogs.
proc template::track_rows {kit {path ""}} {
    if {$path eq ""} {set path [tracks_path $kit]}
    if {![file readable $path]} {
        error "cannot read tracks '$path'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "make_tracks" || [lindex $words 1] ne "Metal2"} continue
        set options [lrange $words 2 end]
        if {[llength $options] % 2 != 0 || ![dict exists $options -x_offset] ||
            ![dict exists $options -x_pitch] ||
            ![string is double -strict [dict get $options -x_offset]] ||
            ![string is double -strict [dict get $options -x_pitch]]} {
            error "unparsed Metal2 line in '$path': $line"
        }
        return [list [format "| Metal2 | x = %.3f + k * %.3f um | y = 180.000 um |" \
            [dict get $options -x_offset] [dict get $options -x_pitch]]]
    }
    error "no Metal2 tracks in '$path'"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set kit ihp-sg13g2
    set lef ""
    set tracks ""
    set table bands
    foreach {option value} $argv {
        switch -- $option {
            --kit {set kit $value}
            --lef {set lef $value}
            --tracks {set tracks $value}
            --table {set table $value}
            default {
                puts stderr "usage: slice_template.tcl ?--kit NAME? ?--table bands|tracks? ?--lef PATH? ?--tracks PATH?"
                exit 2
            }
        }
    }
    switch -- $table {
        bands {set code [catch {template::rows $kit $lef} rows]}
        tracks {set code [catch {template::track_rows $kit $tracks} rows]}
        default {set code 1; set rows "unknown table '$table'"}
    }
    if {$code} {
        puts stderr "slice_template: $rows"
        exit 1
    }
    puts [join $rows \n]
}
