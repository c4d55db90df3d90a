// Split LVDS termination: two resistor legs from padp and padn to ct, and a capacitor from ct to iovss, with no logic.
module isr_term100 (
    inout padp,
    inout padn,
    inout ct,
    inout iovss
);
endmodule
