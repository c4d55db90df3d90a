source [file join [file dirname [info script]] prbs.tcl]

set bit_count 2032
set good [prbs::pattern $bit_count]

# INPUTS
set flipped [lreplace $good 1000 1000 [expr {1 - [lindex $good 1000]}]]
set inverted [lmap bit $good {expr {1 - $bit}}]
set stuck0 [lrepeat $bit_count 0]
set stuck1 [lrepeat $bit_count 1]

foreach input {good flipped inverted stuck0 stuck1} {
    foreach lock {plain strict} {
        lassign [prbs::check [set $input] $lock] errors locked
        puts "checker_${lock}_${input}_errors = $errors"
        puts "checker_${lock}_${input}_locked = $locked"
    }
}
