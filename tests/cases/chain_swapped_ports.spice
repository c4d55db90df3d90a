* isr_esd_sec with a port the chain does not know
.subckt isr_esd_dual pad vdd33 iovss
XU1 vdd33 pad iovss diodevdd_4kv
XW1 vdd33 pad iovss diodevss_4kv
.ends isr_esd_dual
.subckt isr_esd_sec pad gate vdd33 vss
XR1 pad gate vss rppd w=4e-6 l=7.5e-6
XD1 vdd33 gate vss diodevdd_2kv
XD2 vdd33 gate vss diodevss_2kv
.ends isr_esd_sec
