* a subcircuit with no .ends
.subckt isr_esd_dual pad vdd33 iovss
XU1 vdd33 pad iovss diodevdd_4kv
