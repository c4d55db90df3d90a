* a wire whose value ngspice would read only in part
.subckt isr_wiring vdd iovss
Rw0 vdd iovss 1k5
.ends
