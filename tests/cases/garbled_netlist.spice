.subckt isr_esd_dual pad vdd33 iovss
DD1 vdd33 pad iovss diodevdd_4kv m=1
RR1 vdd33 (well1 ntap1 A=6.8124e-11 P=
DD3 vdd33 pad
