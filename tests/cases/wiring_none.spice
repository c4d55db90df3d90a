* device and capacitor lines only
.subckt isr_wiring vdd iovss
X0 vdd rc iovss rppd w=0.5e-6 l=3e-6 m=1 b=0
X1 vdd iovss ntap1 w=1e-6 l=1e-6
C1 rc iovss 1p
.ends
