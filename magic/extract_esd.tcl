# Run as: ISR_CELL=... ISR_GDS=... ISR_PINS=... ISR_OUT=... magic -dnull -noconsole -rcfile <kit magicrc> magic/extract_esd.tcl

proc fail {message} {
    puts stderr "extract_esd: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {fail "$name is not set"}
    return $::env($name)
}

# KIT TERMINAL ORDER
proc model_orders {path} {
    if {[catch {open $path} channel]} {fail "cannot read models '$path'"}
    set orders {}
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(diodev\S+)\s+(.*)$} $line -> device ports]} {
            dict set orders $device [regexp -all -inline {\S+} $ports]
        }
    }
    close $channel
    return $orders
}

# PIN TABLE
proc read_pins {path orders} {
    if {[catch {open $path} channel]} {fail "cannot read pin table '$path'"}
    set pins {}
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        lassign $words device terminal metal x0 y0 x1 y1
        if {[llength $words] != 7 || $metal ni {metal1 metal2} ||
            ![string is double -strict $x0] || ![string is double -strict $y0] ||
            ![string is double -strict $x1] || ![string is double -strict $y1]} {
            fail "$path:$number: unparsed pin line '$line'"
        }
        dict lappend pins $device [list $terminal $metal $x0 $y0 $x1 $y1]
    }
    close $channel
    dict for {device terminals} $pins {
        if {![dict exists $orders $device]} {fail "$device has no model in the kit"}
        set order [lmap terminal $terminals {lindex $terminal 0}]
        if {$order ne [dict get $orders $device]} {
            fail "$device terminals are listed as '$order', the kit's model has '[dict get $orders $device]'"
        }
    }
    return $pins
}

set cell [setting ISR_CELL]
set gds [setting ISR_GDS]
set out [file normalize [setting ISR_OUT]]
set models [file join [setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice models sg13g2_esd.lib]
set orders [model_orders $models]
set pins [read_pins [setting ISR_PINS] $orders]

# LAYOUT
if {![file readable $gds]} {fail "cannot read GDS '$gds'"}
gds readonly true
gds flatten false
if {[catch {gds read $gds} message]} {fail "unreadable GDS '$gds': $message"}
if {[lsearch -exact [cellname list allcells] $cell] < 0} {fail "cell $cell not found in '$gds'"}
load $cell
select top cell
select area
if {[join [what -list] ""] eq ""} {fail "cell $cell is empty"}
set children [lsort -unique [cellname list children $cell]]
if {[llength $children] == 0} {fail "cell $cell holds no kit device"}

# ABSTRACT VIEWS
# Each kit device becomes a black box whose ports are its pin metal, labelled
# in the model's terminal order. Its own TEXT labels go first, because Magic
# takes only one label under a port box.
foreach child $children {
    if {![dict exists $pins $child]} {fail "$cell holds $child, which has no pin table entry"}
    load $child
    select top cell
    erase labels
    set index 0
    foreach terminal [dict get $pins $child] {
        lassign $terminal name metal x0 y0 x1 y1
        incr index
        box ${x0}um ${y0}um ${x1}um ${y1}um
        select clear
        select area $metal
        if {[lindex [what -list] 0] eq ""} {fail "$child has no $metal under its $name pin"}
        label $name c $metal
        port make $index
    }
    property LEFview TRUE
}

# EXTRACTION
set work [file join [file dirname $out] [file rootname [file tail $out]].ext]
file mkdir $work
load $cell
select top cell
extract path $work
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $work -o [file join $work $cell.spice]

# NETLIST
# Magic writes an empty .subckt for each black box; the kit's model stands in
# for it, so the stub is dropped once its port order has been compared.
# An rppd's body is a node of its own in Magic's netlist, on no terminal, and
# the kit's rppd model already holds the body's capacitance to its bn
# terminal, so capacitors on a node that no device or port uses are dropped.
set channel [open [file join $work $cell.spice]]
set lines [split [read $channel] \n]
close $channel
set used {}
foreach line $lines {
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
        foreach net [regexp -all -inline {\S+} $ports] {dict set used $net 1}
    } elseif {[regexp {^[XRDM]\S*\s+(.*)$} $line -> rest]} {
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[string first = $word] < 0} {dict set used $word 1}
        }
    }
}
set kept {}
set stub ""
set devices 0
set dropped 0
foreach line $lines {
    if {$stub ne ""} {
        if {[string match -nocase ".ends*" $line]} {set stub ""}
        continue
    }
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports] && $name ne $cell} {
        if {![dict exists $orders $name] || [regexp -all -inline {\S+} $ports] ne [dict get $orders $name]} {
            fail "Magic wrote $name with ports '$ports'"
        }
        set stub $name
        continue
    }
    if {[regexp {^X\S+\s+(.*)\s+(\S+)$} $line -> nets model] && [dict exists $orders $model]} {
        if {[llength $nets] != [llength [dict get $orders $model]]} {fail "unparsed instance '$line'"}
        incr devices
    }
    if {[string match "\\* Black-box*" $line]} continue
    if {[regexp {^C\S+\s+(\S+)\s+(\S+)\s} $line -> one two] &&
        (![dict exists $used $one] || ![dict exists $used $two])} {
        incr dropped
        continue
    }
    lappend kept $line
}
if {$devices == 0} {fail "no kit device in the netlist of $cell"}
file mkdir [file dirname $out]
set channel [open $out w]
puts $channel [join $kept \n]
close $channel
puts "extract_esd: $cell, $devices kit devices, $dropped capacitors on unused nodes dropped, [file tail $out]"
quit -noprompt
