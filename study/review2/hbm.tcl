source [file join [file dirname [info script]] spice.tcl]

proc lv_devices {text} {
    set devices {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_[np]mos\s} $line \
                -> name drain gate source bulk]} {
            lappend devices $name [list $drain $gate $source $bulk]
        }
    }
    return $devices
}

# LARGEST VOLTAGE ACROSS ANY TWO TERMINALS
proc terminal_peak {data devices} {
    lassign [spice::columns $data] names rows
    set column(0) -1
    foreach node [lsort -unique [concat {*}[dict values $devices]]] {
        if {$node eq "0"} continue
        set column($node) [lsearch -exact $names $node]
        if {$column($node) < 0} {error "no column for node $node in $data"}
    }
    set peak 0.0
    set worst ""
    foreach row $rows {
        dict for {name nodes} $devices {
            set volts [lmap node $nodes {
                expr {$column($node) < 0 ? 0.0 : [lindex $row $column($node)]}
            }]
            set span [expr {[tcl::mathfunc::max {*}$volts] - [tcl::mathfunc::min {*}$volts]}]
            if {$span > $peak} {
                set peak $span
                set worst $name
            }
        }
    }
    return [list $peak $worst [llength $rows]]
}

set clamp [spice::read_text [file join $spice::here clamp.cir]]

foreach {case fragment} [list bare "" clamp $clamp] {
    set text [string map [list @CLAMP@ $fragment] [spice::read_text [file join $spice::here hbm.cir]]]
    set devices [lv_devices $text]
    set nodes [lsearch -all -inline -not -exact [lsort -unique [concat {*}[dict values $devices]]] 0]
    set text [string map [list @DATA@ hbm_$case.dat @NODES@ $nodes] $text]
    spice::run hbm_$case $text

    lassign [terminal_peak [file join $spice::run hbm_$case.dat] $devices] peak worst steps
    puts "hbm_${case}_lv_peak_v = [format %.2f $peak]"
    puts "hbm_${case}_lv_peak_device = $worst"
    puts "hbm_${case}_steps = $steps"
}
