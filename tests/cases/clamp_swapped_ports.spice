* isr_clamp_rc_lv with a port named vss in place of iovss
.subckt isr_clamp_rc_hv vdd33 iovss
R1 vdd33 iovss 1k
.ends
.subckt isr_clamp_rc_lv vdd vss
R1 vdd vss 1k
.ends
