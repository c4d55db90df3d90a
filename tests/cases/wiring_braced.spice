* a wire whose value is a brace expression, which the copy cannot scale
.subckt isr_wiring vdd iovss
Rw0 vdd mid 2.0
Rw1 mid iovss {2 * rsh}
.ends
