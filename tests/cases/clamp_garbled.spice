* clamp_cells.spice with the clamp FET of isr_clamp_rc_hv cut short and a misspelt model in isr_clamp_rc_lv
.subckt isr_clamp_rc_hv vdd33 iovss
XR1 vdd33 rc iovss rhigh w=0.5e-6 l=78e-6 m=1 b=0
XC1 rc iovss cap_cmim w=70e-6 l=45e-6 m=1
XC2 vdd33 gate cap_cmim w=70e-6 l=50e-6 m=1
XC3 vdd33 gate cap_cmim w=70e-6 l=50e-6 m=1
XM1 gate rc vdd33 vdd33 sg13_hv_pmos w=2016e-6 l=0.45e-6 ng=56 m=1
XM2 gate rc iovss iovss sg13_hv_nmos w=504e-6 l=0.45e-6 ng=14 m=1
XM3 vdd33 gate iovss iovss sg13_hv_nm
.ends
.subckt isr_clamp_rc_lv vdd iovss
XR1 vdd rc iovss rhigh w=0.5e-6 l=78e-6 m=1 b=0
XC1 rc iovss cap_cmim w=55e-6 l=55e-6 m=1
XM1 gate rc vdd vdd sg13_lv_pmos w=900e-6 l=0.13e-6 ng=36 m=1
XM2 gate rc iovss iovss sg13_lv_nmos w=225e-6 l=0.13e-6 ng=9 m=1
XM3 vdd gate iovss iovss sg13_lv_nmox w=4500e-6 l=0.13e-6 ng=180 m=1
.ends
