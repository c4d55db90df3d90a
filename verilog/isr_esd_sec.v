// Secondary ESD protection: an isolation resistor from pad to gate, and diodes
// from gate to vdd33 and from iovss to gate, with no logic.
module isr_esd_sec (
    inout pad,
    inout gate,
    inout vdd33,
    inout iovss
);
endmodule
