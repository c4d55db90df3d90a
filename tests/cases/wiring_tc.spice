* a wire with its own temperature coefficient, which ngspice would apply on top of the copy's
.subckt isr_wiring vdd iovss
Rw0 vdd iovss 2.0 tc1=3.8e-3
.ends
