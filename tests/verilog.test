package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests verilog]
file delete -force $work
file mkdir $work
set model [file join $root verilog isr_esd_sec.v]
set bench [file join $root tests cases esd_sec_tb.v]

proc simulate {args} {
    set binary [file join $::work bench.vvp]
    file delete -force $binary
    exec iverilog -g2005 -o $binary {*}$args 2>@1
    exec vvp -n $binary
}

proc lines_of {text pattern} {
    regexp -all -inline -line $pattern $text
}

# ISR_ESD_SEC
test verilog-1 {the secondary passes pad to gate and gate back to pad in iverilog} -body {
    lines_of [simulate $bench $model] {^(?:gate|pad)=.$}
} -result {gate=0 gate=1 gate=z pad=0 pad=1}

test verilog-2 {the body left out, the gate floats} -body {
    set empty [file join $work isr_esd_sec_empty.v]
    set channel [open $empty w]
    puts $channel "module isr_esd_sec (inout pad, inout gate, inout vdd33, inout iovss);\nendmodule"
    close $channel
    lines_of [simulate $bench $empty] {^(?:gate|pad)=.$}
} -result {gate=z gate=z gate=z pad=z pad=z}

test verilog-3 {Verilator reads the model} -body {
    catch {exec verilator --lint-only -Wall $model 2>@1} output
    list [regexp {%Error|%Warning} $output]
} -result 0

test verilog-4 {a model that does not parse fails} -body {
    set broken [file join $work isr_esd_sec_broken.v]
    set channel [open $broken w]
    puts $channel "module isr_esd_sec (inout pad, inout gate\n    tran (pad, gate);\nendmodule"
    close $channel
    catch {simulate $bench $broken}
} -result 1

cleanupTests
