* schematic-level chain for the bench tests: four up and three down primaries,
* a 500 ohm isolation resistor and the 2 kV secondaries
.subckt isr_esd_dual pad vdd33 iovss
XU1 vdd33 pad iovss diodevdd_4kv
XU2 vdd33 pad iovss diodevdd_4kv
XU3 vdd33 pad iovss diodevdd_4kv
XU4 vdd33 pad iovss diodevdd_4kv
XW1 vdd33 pad iovss diodevss_4kv
XW2 vdd33 pad iovss diodevss_4kv
XW3 vdd33 pad iovss diodevss_4kv
.ends isr_esd_dual
.subckt isr_esd_sec pad gate vdd33 iovss
XR1 pad gate iovss rppd w=4e-6 l=7.5e-6
XD1 vdd33 gate iovss diodevdd_2kv
XD2 vdd33 gate iovss diodevss_2kv
.ends isr_esd_sec
