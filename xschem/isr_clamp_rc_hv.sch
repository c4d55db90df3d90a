v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {The trigger's sizes are those that magic/isr_clamp_rc.tcl prints. The w and
l of R2 and R3 give the area and perimeter that the kit's LVS deck extracts
for the ntap1 ring and for the ptap1 ring with its tie columns.} -300 300 0 0 0.3 0.3 {}
C {iopin.sym} -320 -140 0 1 {name=p1 lab=vdd33}
C {iopin.sym} -320 -100 0 1 {name=p2 lab=iovss}
C {sg13g2_pr/rhigh.sym} -200 -100 0 0 {name=R1
w=0.5e-6
l=61.53e-6
model=rhigh
body=sub
spiceprefix=X
b=0
m=1
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
}
C {lab_pin.sym} -200 -130 0 0 {name=l1 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -200 -70 0 0 {name=l2 sig_type=std_logic lab=rc}
C {sg13g2_pr/cap_cmim.sym} -100 -100 0 0 {name=C1
model=cap_cmim
w=209.93e-6
l=18.7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -100 -130 0 0 {name=l3 sig_type=std_logic lab=iovss}
C {lab_pin.sym} -100 -70 0 0 {name=l4 sig_type=std_logic lab=rc}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C2
model=cap_cmim
w=209.93e-6
l=26.79e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 70 0 0 {name=l5 sig_type=std_logic lab=gate}
C {lab_pin.sym} 0 130 0 0 {name=l6 sig_type=std_logic lab=vdd33}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=C3
model=cap_cmim
w=209.93e-6
l=26.79e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 70 0 0 {name=l7 sig_type=std_logic lab=gate}
C {lab_pin.sym} 100 130 0 0 {name=l8 sig_type=std_logic lab=vdd33}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1
l=0.45e-6
w=1008e-6
ng=28
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=rc}
C {lab_pin.sym} 20 -70 0 0 {name=l11 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 -100 0 0 {name=l12 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2
l=0.45e-6
w=288e-6
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=gate}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=rc}
C {lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -50 0 0 {name=M3
l=0.45e-6
w=12000e-6
ng=240
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -80 0 0 {name=l17 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 180 -50 0 0 {name=l18 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 -20 0 0 {name=l19 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 220 -50 0 0 {name=l20 sig_type=std_logic lab=sub}
C {sg13g2_pr/ntap1.sym} 400 -100 0 0 {name=R2
model=ntap1
spiceprefix=X
w=144.95750619e-6
l=0.60249381e-6
lvs_format="tcleval(R@name @pinlist @model A=[ev7 \{ @w * @l \} ] P=[ev7 \{ 2 * ( @w + @l ) \} ] )"
}
C {lab_pin.sym} 400 -130 0 0 {name=l21 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 400 -70 0 0 {name=l22 sig_type=std_logic lab=well}
C {sg13g2_pr/ptap1.sym} 500 -100 0 0 {name=R3
model=ptap1
spiceprefix=X
w=926.96966770e-6
l=0.99033230e-6
lvs_format="tcleval(R@name @pinlist @model A=[ev7 \{ @w * @l \} ] P=[ev7 \{ 2 * ( @w + @l ) \} ] )"
}
C {lab_pin.sym} 500 -130 0 0 {name=l23 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 500 -70 0 0 {name=l24 sig_type=std_logic lab=sub}
C {sg13g2_pr/rhigh.sym} 300 100 0 0 {name=R4
w=0.5e-6
l=7.4e-6
model=rhigh
body=sub
spiceprefix=X
b=0
m=1
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
}
C {lab_pin.sym} 300 70 0 0 {name=l40 sig_type=std_logic lab=gate}
C {lab_pin.sym} 300 130 0 0 {name=l41 sig_type=std_logic lab=iovss}
