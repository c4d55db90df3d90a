// Self-biased current reference on vdd33 that sources the receiver's bias current out of ibias, with no logic.
module isr_bias (
    inout ibias,
    inout vdd33,
    inout iovss
);
endmodule
