* isr_esd_dual with its diodes replaced by a resistor
.subckt isr_esd_dual pad vdd33 iovss
R1 pad vdd33 1k
.ends isr_esd_dual
.subckt isr_esd_sec pad gate vdd33 iovss
XR1 pad gate iovss rppd w=4e-6 l=7.5e-6
XD1 vdd33 gate iovss diodevdd_2kv
XD2 vdd33 gate iovss diodevss_2kv
.ends isr_esd_sec
