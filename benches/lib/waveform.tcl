namespace eval waveform {}

# Columns of finite numbers from ngspice's wrdata, the first never falling
# from line to line: ngspice takes steps near a breakpoint that may print as
# the same time. Tcl reads nan and inf as doubles, and arithmetic on nan
# raises an error, so both are refused by trying it. Errors name the caller
# (who).
proc waveform::read {path columns who} {
    if {[catch {open $path} channel]} {error "$who: cannot read the waveform $path"}
    set text [::read $channel]
    close $channel
    for {set i 0} {$i < $columns} {incr i} {set column($i) {}}
    set number 0
    set previous ""
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {error "$who: $path:$number: unreadable line '$line'"}
        foreach word $words {
            if {![string is double -strict $word] || [catch {expr {abs($word) < Inf}} finite] || !$finite} {
                error "$who: $path:$number: unreadable line '$line'"
            }
        }
        if {$previous ne "" && [lindex $words 0] < $previous} {
            error "$who: $path:$number: the first column falls"
        }
        set previous [lindex $words 0]
        for {set i 0} {$i < $columns} {incr i} {lappend column($i) [lindex $words $i]}
    }
    if {[llength $column(0)] < 2} {error "$who: $path holds fewer than two points"}
    set table {}
    for {set i 0} {$i < $columns} {incr i} {lappend table $column($i)}
    return $table
}
