* a subcircuit that never ends
.subckt isr_rx_lvds inp inn out ibias vdd33 vdd iovss
X1 out inp iovss iovss sg13_lv_nmos w=1u l=0.13u
