* fingers_layout.spice with a third PMOS finger
.subckt isr_clamp_rc_lv vdd iovss
X0 iovss gate vdd iovss sg13_lv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=0.13u pre_layout=0
X1 vdd gate iovss iovss sg13_lv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=0.13u pre_layout=0
X2 iovss gate vdd iovss sg13_lv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u
+ w=25u l=0.13u pre_layout=0
X3 gate rc vdd vdd sg13_lv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=0.13u pre_layout=0
X4 vdd rc gate vdd sg13_lv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=0.13u pre_layout=0
X8 gate rc vdd vdd sg13_lv_pmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=0.13u pre_layout=0
X5 gate rc iovss iovss sg13_lv_nmos ad=4.75p pd=25.38u as=4.75p ps=25.38u w=25u l=0.13u pre_layout=0
X6 vdd rc iovss rhigh l=47.56u w=0.5u
X7 iovss rc cap_cmim l=101.02u w=50.63u
Rw0 vdd vdd__t1 0.0123
Cw0 gate iovss 1.5f
.ends isr_clamp_rc_lv
