namespace eval prbs {}

# PATTERN
proc prbs::pattern {count} {
    set state 0x7f
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# CHECKERS
# The strict lock counts only predictions made from a non-zero history and
# drops on seven zeros in a row, so a lane stuck at 0 never locks.
proc prbs::check {bits {lock plain}} {
    set errors 0
    set run 0
    set zeros 0
    set locked 0
    set history {}
    foreach bit $bits {
        set zeros [expr {$bit ? 0 : $zeros + 1}]
        if {[llength $history] == 7} {
            set predicted [expr {[lindex $history 0] ^ [lindex $history 1]}]
            set nonzero [expr {[lsearch -exact $history 1] >= 0}]
            if {$bit != $predicted} {
                incr errors
                set run 0
            } elseif {$lock eq "plain" || $nonzero} {
                incr run
            }
            if {$lock eq "strict" && $zeros >= 7} {set run 0}
            set locked [expr {$run >= 127}]
        }
        set history [lrange [linsert $history end $bit] end-6 end]
    }
    return [list $errors $locked]
}
