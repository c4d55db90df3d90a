package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib prbs.tcl]
set work [file join $root build tests prbs]
file delete -force $work
file mkdir $work
set cases [file join $root tests cases]
set good [prbs::pattern 400]

proc flip {bits index} {
    lreplace $bits $index $index [expr {1 - [lindex $bits $index]}]
}

proc invert {bits} {
    set result {}
    foreach bit $bits {lappend result [expr {1 - $bit}]}
    return $result
}

proc case_file {name} {
    file join $::cases $name.txt
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# PATTERN
test prbs-1 {the sequence starts from the all-ones state} -body {
    prbs::pattern 14
} -result {0 0 0 0 0 0 1 0 0 0 0 0 1 1}

test prbs-2 {the sequence repeats every 127 bits and not sooner, with 64 ones in each period} -body {
    set period 1
    while {[lrange $good 0 end-$period] ne [lrange $good $period end]} {incr period}
    list $period [llength [lsearch -all -exact [lrange $good 0 126] 1]]
} -result {127 64}

test prbs-3 {a count that is not a whole number fails} -body {
    prbs::pattern 4.5
} -returnCodes error -result {prbs: not a bit count: '4.5'}

# CHECKER
test prbs-4 {the good pattern locks with no errors} -body {
    prbs::check [prbs::read_pattern [case_file prbs7_good]]
} -result {errors 0 locked 1 bits 400 locked_at 133}

# A flip at k makes predictions k, k + 6 and k + 7 wrong. Bit 200 is a 1
# between short runs, so its flip makes no run of seven zeros.
test prbs-5 {bit 200 flipped gives three errors and locks again 127 bits after the last} -body {
    prbs::check [prbs::read_pattern [case_file prbs7_flipped]]
} -result {errors 3 locked 1 bits 400 locked_at 334}

test prbs-6 {a flip at 265 leaves 127 correct predictions to the end, one at 266 leaves 126} -body {
    list [prbs::check [flip $good 265]] [prbs::check [flip $good 266]]
} -result {{errors 3 locked 1 bits 400 locked_at 399} {errors 3 locked 0 bits 400 locked_at 133}}

test prbs-7 {the inverted pattern is wrong at every prediction} -body {
    prbs::check [prbs::read_pattern [case_file prbs7_inverted]]
} -result {errors 393 locked 0 bits 400 locked_at -1}

test prbs-8 {a lane stuck at 0 is never wrong and never locks} -body {
    prbs::check [prbs::read_pattern [case_file prbs7_stuck0]]
} -result {errors 0 locked 0 bits 400 locked_at -1}

test prbs-9 {a lane stuck at 1 is wrong at every prediction} -body {
    prbs::check [prbs::read_pattern [case_file prbs7_stuck1]]
} -result {errors 393 locked 0 bits 400 locked_at -1}

test prbs-10 {126 correct predictions after the fill do not lock, 127 do} -body {
    list [prbs::check [lrange $good 0 132]] [prbs::check [lrange $good 0 133]]
} -result {{errors 0 locked 0 bits 133 locked_at -1} {errors 0 locked 1 bits 134 locked_at 133}}

# SEVEN ZEROS
# Zeros planted at p to p + 6 cost one error for each 1 among the original
# bits p - 1 to p + 12. Bits p to p + 5 are still predicted as first sent and
# bits p + 7 to p + 12 as 0; bit p + 6 is predicted as bit p - 1, and bit
# p + 13 is wrong when bit p + 6 was a 1.
proc plant_zeros {bits start} {
    lreplace $bits $start [expr {$start + 6}] {*}[lrepeat 7 0]
}

test prbs-11 {seven zeros at 300 drop the lock, with too few bits left to regain it} -body {
    prbs::check [plant_zeros $good 300]
} -result {errors 7 locked 0 bits 400 locked_at 133}

test prbs-12 {seven zeros at 150 drop the lock, regained 127 predictions after the error at 161} -body {
    prbs::check [plant_zeros $good 150]
} -result {errors 6 locked 1 bits 400 locked_at 288}

# Bits 200 to 205 are predicted as sent and bit 206 as bit 199; after that
# every prediction is a correct 0.
test prbs-13 {a locked lane that falls to 0 stays unlocked} -body {
    prbs::check [concat [lrange $good 0 199] [lrepeat 200 0]]
} -result {errors 5 locked 0 bits 400 locked_at 133}

# OTHER ELEMENTS
test prbs-14 {an element other than 0 or 1 fails, naming its place} -body {
    prbs::check [lreplace $good 10 10 2]
} -returnCodes error -result {prbs: bit 10 is '2', not 0 or 1}

test prbs-15 {no near miss of 0 or 1 passes as a bit} -body {
    set results {}
    foreach value {00 01 1.0 0x1 { 1} {} true -1} {
        lappend results [catch {prbs::check [linsert $good 20 $value]}]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

# PATTERN FILES
test prbs-16 {each committed file reads back as the pattern it was made from} -body {
    set expected [dict create \
        prbs7_good $good \
        prbs7_flipped [flip $good 200] \
        prbs7_inverted [invert $good] \
        prbs7_stuck0 [lrepeat 400 0] \
        prbs7_stuck1 [lrepeat 400 1]]
    set results {}
    dict for {name bits} $expected {
        lappend results [expr {[prbs::read_pattern [case_file $name]] eq $bits ? "$name ok" : "$name differs"}]
    }
    set results
} -result {{prbs7_good ok} {prbs7_flipped ok} {prbs7_inverted ok} {prbs7_stuck0 ok} {prbs7_stuck1 ok}}

test prbs-17 {a committed file names its generator and holds 64 bits a line} -body {
    set lines [split [string trimright [read_file [case_file prbs7_good]] \n] \n]
    set lengths {}
    foreach line [lrange $lines 1 end] {lappend lengths [string length $line]}
    list [lindex $lines 0] $lengths
} -result {{# Generated by tools/prbs_patterns.tcl; do not edit.} {64 64 64 64 64 64 16}}

test prbs-18 {a garbled line fails with its line number} -body {
    prbs::read_pattern [case_file prbs7_garbled]
} -returnCodes error -match glob -result {prbs: */tests/cases/prbs7_garbled.txt line 4 holds other than 0 and 1: '00000100000110000101x0011110*'}

test prbs-19 {a file with no bits fails} -body {
    prbs::read_pattern [case_file prbs7_empty]
} -returnCodes error -match glob -result {prbs: */tests/cases/prbs7_empty.txt holds no bits}

test prbs-20 {a missing file fails} -body {
    prbs::read_pattern [file join $work none.txt]
} -returnCodes error -match glob -result {prbs: cannot read */build/tests/prbs/none.txt}

test prbs-21 {a written pattern of uneven length reads back whole} -body {
    set path [file join $work uneven.txt]
    prbs::write_pattern $path [lrange $good 0 129] prbs.test
    list [expr {[prbs::read_pattern $path] eq [lrange $good 0 129]}] [llength [split [read_file $path] \n]]
} -result {1 5}

test prbs-22 {writing an element other than 0 or 1 fails} -body {
    prbs::write_pattern [file join $work bad.txt] {0 1 x} prbs.test
} -returnCodes error -result {prbs: bit 2 is 'x', not 0 or 1}

# GENERATOR
test prbs-23 {the committed files equal what tools/prbs_patterns.tcl writes now} -body {
    set folder [file join $work generated]
    exec [info nameofexecutable] [file join $root tools prbs_patterns.tcl] $folder
    set results {}
    foreach path [lsort [glob -directory $folder *]] {
        set name [file tail $path]
        set committed [file join $cases $name]
        lappend results [expr {[file readable $committed] && [read_file $path] eq [read_file $committed]
            ? "$name same" : "$name differs"}]
    }
    set results
} -result {{prbs7_flipped.txt same} {prbs7_good.txt same} {prbs7_inverted.txt same} {prbs7_stuck0.txt same} {prbs7_stuck1.txt same}}

cleanupTests
