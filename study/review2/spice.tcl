namespace eval spice {
    variable here [file dirname [file normalize [info script]]]
    variable run [file join $here run]
}

proc spice::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spice::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# RUN ONE DECK
proc spice::run {name text} {
    variable run
    file mkdir $run
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    file copy -force [file join $kit libs.tech ngspice .spiceinit] $run

    set deck [file join $run $name.cir]
    write_text $deck $text

    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set previous [pwd]
    cd $run
    set failed [catch {exec ngspice -b $name.cir >& $name.log} message]
    cd $previous
    if {$failed} {
        error "ngspice failed on $name.cir, see run/$name.log: $message"
    }
    return $deck
}

# READ WRDATA COLUMNS
proc spice::columns {path} {
    set channel [open $path]
    gets $channel header
    set names [regexp -all -inline {\S+} $header]
    set rows {}
    while {[gets $channel line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == [llength $names]} {lappend rows $values}
    }
    close $channel
    if {[llength $rows] == 0} {error "no data in $path"}
    return [list $names $rows]
}
