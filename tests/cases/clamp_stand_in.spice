* stand-ins with currents known by hand: isr_clamp_rc_hv draws V/1k plus 1 nF of charging, rising with the
* supply; each isr_clamp_rc_lv draws (1.32 V - V)/1k, falling as the supply rises
.subckt isr_clamp_rc_hv vdd33 iovss
R1 vdd33 iovss 1k
C1 vdd33 iovss 1n
.ends
.subckt isr_clamp_rc_lv vdd iovss
B1 vdd iovss i = (1.32 - v(vdd, iovss)) / 1k
.ends
