* isr_esd_dual LVS netlist with D2 left out
.subckt isr_esd_dual pad vdd33 iovss
DD1 vdd33 pad iovss diodevdd_4kv m=1
DD3 vdd33 pad iovss diodevdd_4kv m=1
DD4 vdd33 pad iovss diodevdd_4kv m=1
DD5 vdd33 pad iovss diodevss_4kv m=1
DD6 vdd33 pad iovss diodevss_4kv m=1
DD7 vdd33 pad iovss diodevss_4kv m=1
RR1 vdd33 well ntap1 A=6.8124e-11 P=0.00022708
RR2 vdd33 well ntap1 A=6.8124e-11 P=0.00022708
RR3 vdd33 well ntap1 A=6.8124e-11 P=0.00022708
.ends
