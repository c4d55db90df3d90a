* a cell whose values are a number with unit letters, a quoted expression, a parameter name and a braced expression
.subckt isr_clamp_rc_lv vdd iovss
XM3 vdd gate iovss iovss sg13_lv_nmos w=4.5m l='lmin*2' ng=wide m=1 as={w*0.3u}
.ends
