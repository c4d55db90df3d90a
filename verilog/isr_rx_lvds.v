// LVDS receiver whose output follows inp while inp and inn differ; only its specify block is generated, by char/specify.tcl from build/lib/isr_tt.lib.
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
        // from build/lib/isr_tt.lib at 0.1 ns slew into 0.02 pF
        (inp => out) = (0.606, 0.555);
        (inn => out) = (0.606, 0.555);
    endspecify
endmodule
