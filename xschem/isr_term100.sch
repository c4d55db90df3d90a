v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {R1 and R2 are the two legs, C1 and C2 hold the centre tap. The sizes are
those of magic/isr_term100.tcl. The rppd lvs_format gives the body and model
in place of the symbol's unevaluated value, as in isr_esd_sec.} -200 140 0 0 0.3 0.3 {}
T {No ptap1 stands for the legs' guard rings: the kit's LVS deck extracts no
ptap1 whose tie and substrate are both iovss, as in isr_esd_sec.} -200 280 0 0 0.3 0.3 {}
C {iopin.sym} -320 -140 0 1 {name=p1 lab=padp}
C {iopin.sym} -320 -100 0 1 {name=p2 lab=padn}
C {iopin.sym} -320 -60 0 1 {name=p3 lab=ct}
C {iopin.sym} -320 -20 0 1 {name=p4 lab=iovss}
C {sg13g2_pr/rppd.sym} -120 -100 0 0 {name=R1
w=20.0e-6
l=3.46e-6
model=rppd
body=iovss
spiceprefix=X
b=0
m=1
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
}
C {lab_pin.sym} -120 -130 3 0 {name=l1 sig_type=std_logic lab=padp}
C {lab_pin.sym} -120 -70 1 0 {name=l2 sig_type=std_logic lab=ct}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R2
w=20.0e-6
l=3.46e-6
model=rppd
body=iovss
spiceprefix=X
b=0
m=1
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
}
C {lab_pin.sym} 0 -130 3 0 {name=l3 sig_type=std_logic lab=padn}
C {lab_pin.sym} 0 -70 1 0 {name=l4 sig_type=std_logic lab=ct}
C {sg13g2_pr/cap_cmim.sym} 120 -100 0 0 {name=C1
model=cap_cmim
w=70.0e-6
l=70.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 120 -130 3 0 {name=l5 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 120 -70 1 0 {name=l6 sig_type=std_logic lab=ct}
C {sg13g2_pr/cap_cmim.sym} 240 -100 0 0 {name=C2
model=cap_cmim
w=70.0e-6
l=70.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 240 -130 3 0 {name=l7 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 240 -70 1 0 {name=l8 sig_type=std_logic lab=ct}
