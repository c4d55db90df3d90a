* resistor stand-ins for the pulse's own check: 1 ohm for isr_clamp_rc_hv, 2 ohm for each isr_clamp_rc_lv
.subckt isr_clamp_rc_hv vdd33 iovss
R1 vdd33 iovss 1
.ends
.subckt isr_clamp_rc_lv vdd iovss
R1 vdd iovss 2
.ends
