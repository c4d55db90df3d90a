* two up diodes of an isr_esd_dual, with their straps
.subckt isr_esd_dual pad vdd33 iovss
XD3 vdd33_xd3_vdd pad_xd3_pad iovss_xd3_vss diodevdd_4kv
XD4 vdd33_xd4_vdd pad_xd4_pad iovss_xd4_vss diodevdd_4kv
Rpath3 pad pad_xd3_pad 0.242739
Rpath4 pad pad_xd4_pad 0.237027
Rpath20 vdd33 vdd33_xd3_vdd 0.0971807
Rpath21 vdd33 vdd33_xd4_vdd 0.0856994
.ends isr_esd_dual
.subckt isr_clamp_rc_hv vdd33 iovss
R1 vdd33 iovss 1e6
.ends isr_clamp_rc_hv
