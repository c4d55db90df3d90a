// Primary ESD diodes from pad to vdd33 and from iovss to pad, with no logic.
module isr_esd_dual (
    inout pad,
    inout vdd33,
    inout iovss
);
endmodule
