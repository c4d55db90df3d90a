* fingers_schematic.spice with its NMOS fingers moved into a subcircuit of the same file
.subckt isr_clamp_rc_lv vdd iovss
XM1 vdd rc gate well sg13_lv_pmos w=50e-6 l=0.13e-6 ng=2 m=1
Xpull gate rc iovss pull
.ends
.subckt pull gate rc iovss
XM2 gate rc iovss iovss sg13_lv_nmos w=25e-6 l=0.13e-6 ng=1 m=1
XM3 vdd gate iovss iovss sg13_lv_nmos w=75e-6 l=0.13e-6 ng=3 m=1
.ends
