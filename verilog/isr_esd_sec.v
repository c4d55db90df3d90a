// Secondary ESD protection: pad reaches gate through the isolation resistor, with no logic.
module isr_esd_sec (
    inout pad,
    inout gate,
    inout vdd33,
    inout iovss
);

// Where the simulator has no tran (Verilator), gate follows pad one way only
`ifdef VERILATOR
    assign gate = pad;
`else
    tran (pad, gate);
`endif

endmodule
