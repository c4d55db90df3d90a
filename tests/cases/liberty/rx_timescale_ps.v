// LVDS receiver whose output follows inp while inp and inn differ.
`timescale 1ps/1ps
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
endmodule
