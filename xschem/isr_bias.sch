v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {M1 and M2 form the beta multiplier (K = 4) with R1 in the source of M2. M3
and M4 mirror the loop current, and M5 sources the same current out of ibias.
M6, M7 and M8 are the start-up: while n1 sits at iovss, M6 holds s high and
M8 pulls the PMOS gates down; once the loop runs, M7 holds s low and M8 is off.
Sizes are those of magic/isr_bias.tcl. The w and l of R2 and R3 give the
area and perimeter of the tap rings that the kit's LVS deck extracts.} -200 260 0 0 0.3 0.3 {}
C {iopin.sym} -320 -180 0 1 {name=p1 lab=ibias}
C {iopin.sym} -320 -140 0 1 {name=p2 lab=vdd33}
C {iopin.sym} -320 -100 0 1 {name=p3 lab=iovss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1
l=1.0e-6
w=4.0e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M2
l=1.0e-6
w=16.0e-6
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 0 {name=l5 sig_type=std_logic lab=n2}
C {lab_pin.sym} 180 100 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 130 0 0 {name=l7 sig_type=std_logic lab=ns}
C {lab_pin.sym} 220 100 0 0 {name=l8 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M7
l=1.0e-6
w=4.0e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=l9 sig_type=std_logic lab=s}
C {lab_pin.sym} 380 100 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 130 0 0 {name=l11 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 420 100 0 0 {name=l12 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M8
l=1.0e-6
w=4.0e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 0 {name=l13 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 100 0 0 {name=l14 sig_type=std_logic lab=s}
C {lab_pin.sym} 620 130 0 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 100 0 0 {name=l16 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M3
l=2.0e-6
w=8.0e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -70 0 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 -100 0 0 {name=l18 sig_type=std_logic lab=n2}
C {lab_pin.sym} 20 -130 0 0 {name=l19 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 20 -100 0 0 {name=l20 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=M4
l=2.0e-6
w=8.0e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -70 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 -100 0 0 {name=l22 sig_type=std_logic lab=n2}
C {lab_pin.sym} 220 -130 0 0 {name=l23 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 220 -100 0 0 {name=l24 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M5
l=2.0e-6
w=8.0e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -70 0 0 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 -100 0 0 {name=l26 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 -130 0 0 {name=l27 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 420 -100 0 0 {name=l28 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=M6
l=20.0e-6
w=1.0e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -70 0 0 {name=l29 sig_type=std_logic lab=s}
C {lab_pin.sym} 580 -100 0 0 {name=l30 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 620 -130 0 0 {name=l31 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 620 -100 0 0 {name=l32 sig_type=std_logic lab=well}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=R1
w=1.0e-6
l=25.5e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=1
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
}
C {lab_pin.sym} 800 70 0 0 {name=l33 sig_type=std_logic lab=ns}
C {lab_pin.sym} 800 130 0 0 {name=l34 sig_type=std_logic lab=iovss}
C {sg13g2_pr/ntap1.sym} 800 -100 0 0 {name=R2
model=ntap1
spiceprefix=X
w=162.35777445e-6
l=0.60222555e-6
lvs_format="tcleval(R@name @pinlist @model A=[ev7 \{ @w * @l \} ] P=[ev7 \{ 2 * ( @w + @l ) \} ] )"
}
C {lab_pin.sym} 800 -130 0 0 {name=l35 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 800 -70 0 0 {name=l36 sig_type=std_logic lab=well}
C {sg13g2_pr/ptap1.sym} 900 -100 0 0 {name=R3
model=ptap1
spiceprefix=X
w=227.53252981e-6
l=1.30747019e-6
lvs_format="tcleval(R@name @pinlist @model A=[ev7 \{ @w * @l \} ] P=[ev7 \{ 2 * ( @w + @l ) \} ] )"
}
C {lab_pin.sym} 900 -130 0 0 {name=l37 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 900 -70 0 0 {name=l38 sig_type=std_logic lab=sub}
