v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {R1 is the isolation resistor. Its w and l are the defaults of
magic/isr_esd_sec.tcl (ISR_RISO_W, ISR_RISO_L), printed unrounded. The kit's
rppd symbol leaves its value as an unevaluated expr_eng(...) in the LVS
netlist, which the kit's deck cannot read; the deck does not compare a poly
resistor's value, so R1's lvs_format gives the body and model in place of it.} -200 140 0 0 0.3 0.3 {}
T {The ptap1 ring around D1 is not drawn here, as in isr_esd_dual: the kit's
LVS deck extracts no ptap1 whose tie and substrate are both iovss.} -200 280 0 0 0.3 0.3 {}
T {The kit's ntap1 symbol rounds A and P to four digits, and the deck compares
them to about one part in a million, so R2 prints them with seven.} -200 350 0 0 0.3 0.3 {}
C {iopin.sym} -320 -140 0 1 {name=p1 lab=pad}
C {iopin.sym} -320 -100 0 1 {name=p2 lab=gate}
C {iopin.sym} -320 -60 0 1 {name=p3 lab=vdd33}
C {iopin.sym} -320 -20 0 1 {name=p4 lab=iovss}
C {sg13g2_pr/rppd.sym} -120 -100 0 0 {name=R1
w=4.0e-6
l=7.44e-6
model=rppd
body=iovss
spiceprefix=X
b=0
m=1
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
}
C {lab_pin.sym} -120 -130 3 0 {name=l1 sig_type=std_logic lab=pad}
C {lab_pin.sym} -120 -70 1 0 {name=l2 sig_type=std_logic lab=gate}
C {sg13g2_pr/diodevdd_2kv.sym} 40 -100 0 0 {name=D1
model=diodevdd_2kv
spiceprefix=X
}
C {lab_pin.sym} 40 -130 3 0 {name=l3 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 40 -70 1 0 {name=l4 sig_type=std_logic lab=gate}
C {lab_pin.sym} 10 -100 0 0 {name=l5 sig_type=std_logic lab=iovss}
C {sg13g2_pr/diodevss_2kv.sym} 200 -100 0 0 {name=D2
model=diodevss_2kv
spiceprefix=X
}
C {lab_pin.sym} 200 -130 3 0 {name=l6 sig_type=std_logic lab=gate}
C {lab_pin.sym} 200 -70 1 0 {name=l7 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 170 -100 0 0 {name=l8 sig_type=std_logic lab=vdd33}
C {sg13g2_pr/ntap1.sym} 200 60 0 0 {name=R2
model=ntap1
spiceprefix=X
w=103.73650948e-6
l=0.60349052e-6
lvs_format="tcleval(R@name @pinlist @model A=[ev7 \{ @w * @l \} ] P=[ev7 \{ 2 * ( @w + @l ) \} ] )"
}
C {lab_pin.sym} 200 30 3 0 {name=l9 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 200 90 1 0 {name=l10 sig_type=std_logic lab=well1}
