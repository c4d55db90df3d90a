namespace eval options {}

# COMMAND LINE
# A bench reads header, netlist and dir from signoff's variables or from
# --header, --netlist and --dir. required maps further keys to the variables
# that supply them (both must be given one way or the other), defaults gives
# optional keys, and files names keys beyond header and netlist that must be
# readable files.
proc options::parse {bench argv defaults {required {}} {files {}}} {
    set environment [dict merge {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR} $required]
    set options $defaults
    dict for {key name} $environment {
        if {[info exists ::env($name)]} {dict set options $key $::env($name)}
    }
    set known [concat [dict keys $environment] [dict keys $defaults]]
    foreach {flag value} $argv {
        set key [string range $flag 2 end]
        if {[string range $flag 0 1] ne "--" || $key ni $known} {
            error "$bench: unknown option $flag"
        }
        dict set options $key $value
    }
    foreach key [dict keys $environment] {
        if {![dict exists $options $key]} {error "$bench: no $key given"}
    }
    foreach key [concat header netlist dir $files] {
        dict set options $key [file normalize [dict get $options $key]]
    }
    foreach key [concat header netlist $files] {
        if {![file readable [dict get $options $key]]} {
            error "$bench: cannot read [dict get $options $key]"
        }
    }
    return $options
}
