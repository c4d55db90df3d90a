* a wire with no value
.subckt isr_wiring vdd iovss
Rw0 vdd iovss
.ends
