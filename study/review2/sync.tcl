source [file join [file dirname [info script]] prbs.tcl]

set bit_count 20000
set window 0.01

# Samples the pattern with a clock of period 1/(1+ppm) starting at phase. A
# sample within window of an edge takes either neighbouring bit at random,
# as a flop near metastability does.
proc capture {bits ppm phase} {
    global window
    set period [expr {1.0 / (1.0 + $ppm * 1e-6)}]
    set last [expr {[llength $bits] - 1}]
    set samples {}
    for {set k 0} {1} {incr k} {
        set time [expr {$phase + $k * $period}]
        set index [expr {int(floor($time))}]
        if {$index > $last} break
        set offset [expr {$time - $index}]
        if {$offset < $window && $index > 0} {
            set index [expr {$index - int(rand() < 0.5)}]
        } elseif {$offset > 1.0 - $window && $index < $last} {
            set index [expr {$index + int(rand() < 0.5)}]
        }
        lappend samples [lindex $bits $index]
    }
    return $samples
}

expr {srand(7)}
set bits [prbs::pattern $bit_count]

foreach {name ppm phase} {
    sync_100ppm_centred 100 0.5
    sync_0ppm_edge 0 0.0
    sync_0ppm_centred 0 0.5
} {
    set samples [capture $bits $ppm $phase]
    lassign [prbs::check $samples] errors locked
    puts "${name}_errors = $errors"
    puts "${name}_samples = [llength $samples]"
}
