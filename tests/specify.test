package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests specify]
file delete -force $work
file mkdir $work
set cases [file join $root tests cases liberty]
set model [file join $cases rx_model.v]

proc corners {args} {
    join [lmap name $args {file join $::cases $name.lib}] ,
}

# The generator as the make rule runs it, into the work folder: {exit text},
# where text is the model written or the error.
proc generate {name args} {
    set out [file join $::work $name.v]
    set arguments [dict merge [list --model $::model --slew 0.1 --load 0.02] $args [list --out $out]]
    if {[catch {exec tclsh [file join $::root char specify.tcl] {*}$arguments 2>@1} output details]} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $details -errorcode] 2] [string map [list $::cases/ ""] $output]]
    }
    set channel [open $out]
    set text [read $channel]
    close $channel
    return [list 0 $text]
}

proc paths {text} {
    regexp -all -inline -line {^\s*\(.*$} $text
}

# GENERATION
# At 0.1 ns and 0.02 pF each delay lies a quarter of the way along the
# load's first interval: the table's first value plus 0.01 ns.
test specify-1 {three corners give min:typ:max in the order given, and every hand line stays} -body {
    lassign [generate three --lib [corners corner_ff corner_tt corner_ss]] code text
    list $code [string map [list $cases/ ""] $text]
} -result {0 {// LVDS receiver whose output follows inp while inp and inn differ; only its specify block is generated, by char/specify.tcl from corner_*.lib.
`timescale 1ns/1ps
module isr_rx_lvds (
    input inp,
    input inn,
    output out,
    inout ibias,
    inout vdd33,
    inout vdd,
    inout iovss
);
    assign out = (inp != inn) ? inp : 1'bx;

    specify
        // min:typ:max from corner_ff.lib, corner_tt.lib, corner_ss.lib at 0.1 ns slew into 0.02 pF
        (inp => out) = (0.410:0.510:0.660, 0.310:0.410:0.560);
        (inn => out) = (0.430:0.530:0.680, 0.330:0.430:0.580);
    endspecify
endmodule
}}

test specify-2 {the corners given slow first come out slow first} -body {
    paths [lindex [generate reversed --lib [corners corner_ss corner_tt corner_ff]] 1]
} -result {{        (inp => out) = (0.660:0.510:0.410, 0.560:0.410:0.310);} {        (inn => out) = (0.680:0.530:0.430, 0.580:0.430:0.330);}}

test specify-3 {one library gives one value for each edge} -body {
    paths [lindex [generate one --lib [corners corner_tt]] 1]
} -result {{        (inp => out) = (0.510, 0.410);} {        (inn => out) = (0.530, 0.430);}}

test specify-4 {a changed Liberty changes the model} -body {
    set channel [open [file join $cases corner_tt.lib]]
    set text [read $channel]
    close $channel
    set changed [file join $work changed_tt.lib]
    set channel [open $changed w]
    puts -nonewline $channel [regsub {"0.500, 0.540"} $text {"0.520, 0.560"}]
    close $channel
    paths [lindex [generate changed --lib $changed] 1]
} -result {{        (inp => out) = (0.530, 0.410);} {        (inn => out) = (0.530, 0.430);}}

test specify-5 {run on its own output, the generator writes the same file} -body {
    set first [lindex [generate first --lib [corners corner_ff corner_tt corner_ss]] 1]
    set model [file join $work first.v]
    set second [lindex [generate second --lib [corners corner_ff corner_tt corner_ss]] 1]
    set model [file join $cases rx_model.v]
    expr {$first eq $second && [llength [paths $second]] == 2}
} -result 1

test specify-6 {iverilog times the generated paths from the typical corner} -body {
    set bench [file join $work bench.v]
    set channel [open $bench w]
    puts $channel "`timescale 1ns/1ps
module bench;
    reg inp = 0, inn = 1;
    wire out, ibias, vdd33, vdd, iovss;
    isr_rx_lvds receiver (inp, inn, out, ibias, vdd33, vdd, iovss);
    initial begin
        #5 inp = 1; inn = 0;
        #5 inp = 0; inn = 1;
        #5 \$finish;
    end
    always @(out) \$display(\"%0.3f out=%b\", \$realtime, out);
endmodule"
    close $channel
    exec iverilog -g2005 -gspecify -o [file join $work bench.vvp] $bench [file join $work three.v] 2>@1
    regexp -all -inline -line {^\S+ out=.$} [exec vvp -n [file join $work bench.vvp]]
} -result {{0.410 out=0} {5.510 out=1} {10.410 out=0}}

# FAILURES
test specify-7 {a missing or garbled Liberty, and a Liberty in ps, fail} -body {
    set channel [open [file join $cases corner_tt.lib]]
    set text [read $channel]
    close $channel
    set femto [file join $work femto_tt.lib]
    set channel [open $femto w]
    puts -nonewline $channel [string map {(1,pf) (1,ff)} $text]
    close $channel
    list [generate missing --lib [corners nothing]] [generate garbled --lib [corners tiny_string]] \
        [generate ps --lib [corners corner_tt_ps]] [lindex [generate femto --lib $femto] 0]
} -result {{1 {liberty: cannot read nothing.lib}} {1 {liberty: tiny_string.lib:7: unterminated string}} {1 {specify: corner_tt_ps.lib: the time unit must be 1ns, not '1ps'}} 1}

test specify-8 {a cell or an arc missing from a library fails} -body {
    list [generate no_cell --lib [corners corner_ss_other_cell]] [generate no_arc --lib [corners corner_ss_one_arc]]
} -result {{1 {specify: corner_ss_other_cell.lib has no cell isr_rx_lvds}} {1 {specify: corner_ss_one_arc.lib: isr_rx_lvds has no arc from inn to out, which its function names}}}

test specify-9 {libraries whose cells or arcs differ fail} -body {
    list [generate cells --lib [corners corner_ff corner_tt corner_ss_two_cells]] \
        [generate arcs --lib [corners corner_ff corner_tt corner_ss_one_arc]]
} -result {{1 {specify: the cells of corner_ss_two_cells.lib differ from those of corner_ff.lib}} {1 {specify: the arcs of isr_rx_lvds in corner_ss_one_arc.lib differ from those in corner_ff.lib}}}

test specify-10 {a slew or load just past the tables fails, and exactly at their ends passes} -body {
    set lib [corners corner_tt]
    list {*}[lmap {slew load} {0.0999 0.02  0.4001 0.02  0.1 0.0099  0.1 0.0501} {
        lindex [generate past --lib $lib --slew $slew --load $load] 0
    }] [lindex [generate past --lib $lib --slew 0.1 --load 0.0501] 1] \
        [paths [lindex [generate ends --lib $lib --slew 0.4 --load 0.05] 1]]
} -result {1 1 1 1 {specify: corner_tt.lib: cell_rise from inp to out of isr_rx_lvds: load 0.0501 lies outside the table's 0.01 to 0.05} {{        (inp => out) = (0.640, 0.540);} {        (inn => out) = (0.660, 0.560);}}}

test specify-11 {a model without endmodule, or in another time unit, fails, and so does a wrong option} -body {
    set lib [corners corner_tt]
    set model [file join $cases rx_no_endmodule.v]
    set unended [generate unended --lib $lib]
    set model [file join $cases rx_timescale_ps.v]
    set scaled [generate scaled --lib $lib]
    set model [file join $cases rx_model.v]
    list $unended $scaled [lindex [generate two --lib [corners corner_ff corner_tt]] 0] \
        [lindex [generate slew --lib $lib --slew fast] 0] \
        [file exists [file join $work unended.v]]
} -result {{1 {specify: the model has no endmodule}} {1 {specify: the model's time unit must be 1ns, since the delays are written in ns}} 2 2 0}

cleanupTests
