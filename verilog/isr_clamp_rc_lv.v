// RC-triggered supply clamp from vdd to iovss, with no logic.
module isr_clamp_rc_lv (
    inout vdd,
    inout iovss
);
endmodule
