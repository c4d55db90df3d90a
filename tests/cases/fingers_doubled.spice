* fingers_schematic.spice with M1 in four fingers of 12.5 um, the same 50 um in total
.subckt isr_clamp_rc_lv vdd iovss
*.PININFO vdd:B iovss:B
XR1 vdd rc sub rhigh w=0.5e-6 l=47.56e-6 m=1 b=0
XC1 iovss rc cap_cmim w=50.63e-6 l=101.02e-6 m=1
XM1 vdd rc gate well sg13_lv_pmos w=50e-6 l=0.13e-6 ng=4 m=1
XM2 gate rc iovss sub sg13_lv_nmos w=25e-6 l=0.13e-6 ng=1 m=1
XM3 vdd gate iovss sub sg13_lv_nmos w=75e-6 l=0.13e-6 ng=3 m=1
XR2 vdd well ntap1 R=3.336 w=112.39677987e-6 l=0.60322013e-6
.ends
