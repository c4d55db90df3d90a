// RC-triggered supply clamp from vdd33 to iovss, with no logic.
module isr_clamp_rc_hv (
    inout vdd33,
    inout iovss
);
endmodule
