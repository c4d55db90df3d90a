* another extraction of the hv clamp
.subckt isr_clamp_rc_hv vdd33 iovss
R1 vdd33 iovss 2e6
.ends isr_clamp_rc_hv
