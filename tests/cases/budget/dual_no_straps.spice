* an isr_esd_dual whose XD4 has no strap to vdd33
.subckt isr_esd_dual pad vdd33 iovss
XD4 vdd33_xd4_vdd pad_xd4_pad iovss_xd4_vss diodevdd_4kv
Rpath4 pad pad_xd4_pad 0.237027
.ends isr_esd_dual
