* a width that ngspice would read as its leading number
.subckt isr_rx_lvds inp inn out ibias vdd33 vdd iovss
X1 out inp iovss iovss sg13_lv_nmos w=45#0e-6 l=0.13u
.ends isr_rx_lvds
.subckt isr_bias ibias vdd33 iovss
R1 ibias iovss 50k
.ends isr_bias
