v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {The ptap1 rings around D1 to D4 are not drawn here. The kit's LVS deck
extracts no ptap1 whose tie and substrate are both iovss, so a ptap1 in this
schematic is left without a partner.} -200 200 0 0 0.3 0.3 {}
T {The ntap1 rings around D5 to D7 touch and share one NWell, so R1 to R3
share the net well. The kit's ntap1 symbol rounds A and P to four digits, and
the deck compares them to about one part in a million, so R1 to R3 print them
with seven.} -200 280 0 0 0.3 0.3 {}
C {iopin.sym} -160 -140 0 1 {name=p1 lab=pad}
C {iopin.sym} -160 -100 0 1 {name=p2 lab=vdd33}
C {iopin.sym} -160 -60 0 1 {name=p3 lab=iovss}
C {sg13g2_pr/diodevdd_4kv.sym} 0 -100 0 0 {name=D1
model=diodevdd_4kv
spiceprefix=X
}
C {lab_pin.sym} 0 -130 3 0 {name=l1 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 0 -70 1 0 {name=l2 sig_type=std_logic lab=pad}
C {lab_pin.sym} -30 -100 0 0 {name=l3 sig_type=std_logic lab=iovss}
C {sg13g2_pr/diodevdd_4kv.sym} 160 -100 0 0 {name=D2
model=diodevdd_4kv
spiceprefix=X
}
C {lab_pin.sym} 160 -130 3 0 {name=l4 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 160 -70 1 0 {name=l5 sig_type=std_logic lab=pad}
C {lab_pin.sym} 130 -100 0 0 {name=l6 sig_type=std_logic lab=iovss}
C {sg13g2_pr/diodevdd_4kv.sym} 320 -100 0 0 {name=D3
model=diodevdd_4kv
spiceprefix=X
}
C {lab_pin.sym} 320 -130 3 0 {name=l7 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 320 -70 1 0 {name=l8 sig_type=std_logic lab=pad}
C {lab_pin.sym} 290 -100 0 0 {name=l9 sig_type=std_logic lab=iovss}
C {sg13g2_pr/diodevdd_4kv.sym} 480 -100 0 0 {name=D4
model=diodevdd_4kv
spiceprefix=X
}
C {lab_pin.sym} 480 -130 3 0 {name=l10 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 480 -70 1 0 {name=l11 sig_type=std_logic lab=pad}
C {lab_pin.sym} 450 -100 0 0 {name=l12 sig_type=std_logic lab=iovss}
C {sg13g2_pr/diodevss_4kv.sym} 640 -100 0 0 {name=D5
model=diodevss_4kv
spiceprefix=X
}
C {lab_pin.sym} 640 -130 3 0 {name=l13 sig_type=std_logic lab=pad}
C {lab_pin.sym} 640 -70 1 0 {name=l14 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 610 -100 0 0 {name=l15 sig_type=std_logic lab=vdd33}
C {sg13g2_pr/diodevss_4kv.sym} 800 -100 0 0 {name=D6
model=diodevss_4kv
spiceprefix=X
}
C {lab_pin.sym} 800 -130 3 0 {name=l16 sig_type=std_logic lab=pad}
C {lab_pin.sym} 800 -70 1 0 {name=l17 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 770 -100 0 0 {name=l18 sig_type=std_logic lab=vdd33}
C {sg13g2_pr/diodevss_4kv.sym} 960 -100 0 0 {name=D7
model=diodevss_4kv
spiceprefix=X
}
C {lab_pin.sym} 960 -130 3 0 {name=l19 sig_type=std_logic lab=pad}
C {lab_pin.sym} 960 -70 1 0 {name=l20 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 930 -100 0 0 {name=l21 sig_type=std_logic lab=vdd33}
C {sg13g2_pr/ntap1.sym} 640 80 0 0 {name=R1
model=ntap1
spiceprefix=X
w=112.93679535e-6
l=0.60320465e-6
lvs_format="tcleval(R@name @pinlist @model A=[ev7 \{ @w * @l \} ] P=[ev7 \{ 2 * ( @w + @l ) \} ] )"
}
C {lab_pin.sym} 640 50 3 0 {name=l22 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 640 110 1 0 {name=l23 sig_type=std_logic lab=well}
C {sg13g2_pr/ntap1.sym} 800 80 0 0 {name=R2
model=ntap1
spiceprefix=X
w=112.93679535e-6
l=0.60320465e-6
lvs_format="tcleval(R@name @pinlist @model A=[ev7 \{ @w * @l \} ] P=[ev7 \{ 2 * ( @w + @l ) \} ] )"
}
C {lab_pin.sym} 800 50 3 0 {name=l24 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 800 110 1 0 {name=l25 sig_type=std_logic lab=well}
C {sg13g2_pr/ntap1.sym} 960 80 0 0 {name=R3
model=ntap1
spiceprefix=X
w=112.93679535e-6
l=0.60320465e-6
lvs_format="tcleval(R@name @pinlist @model A=[ev7 \{ @w * @l \} ] P=[ev7 \{ 2 * ( @w + @l ) \} ] )"
}
C {lab_pin.sym} 960 50 3 0 {name=l26 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 960 110 1 0 {name=l27 sig_type=std_logic lab=well}
