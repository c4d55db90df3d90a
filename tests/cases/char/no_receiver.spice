* the bias alone
.subckt isr_bias ibias vdd33 iovss
R1 ibias iovss 50k
.ends isr_bias
