# Options that take a value, then cell names, as {options cells}. An unknown
# option, a missing value, no cell, or a path option with more than one cell
# ends the run with the usage line and exit code 2.
namespace eval arguments {}

proc arguments::cells {argv usage valued single} {
    set options [dict create]
    set cells {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        if {$word in $valued} {
            if {$i + 1 >= [llength $argv]} {usage $usage}
            dict set options $word [lindex $argv [incr i]]
        } elseif {[string match -* $word]} {
            usage $usage
        } else {
            lappend cells $word
        }
    }
    if {![llength $cells]} {usage $usage}
    foreach option $single {
        if {[dict exists $options $option] && [llength $cells] != 1} {usage $usage}
    }
    return [list $options $cells]
}

proc arguments::usage {usage} {
    puts stderr $usage
    exit 2
}
