v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {The input stage is rail-to-rail: MN1 and MN2 fold through the PMOS cascodes
MC1 and MC2, MP1 and MP2 (bulks on their tail) through the NMOS cascodes MC3
and MC4, and both pairs drive the load resistors RL1 and RL2. MF0 to MF3 hold
the load's centre cm at the ibias diode's voltage by setting the current of
MK1 and MK2. M21 and M22 steer the tail of MT2 into the sg13_lv diodes ML1 and
ML2, whose mirrors MM1, MM2, MP3 and MP4 compare the two currents at z on vdd.
MI1 to MI4 buffer z to out. Sizes are those of magic/isr_rx_lvds.tcl. The w
and l of the tap devices give the area and perimeter of the rings that the
kit's LVS deck extracts.} -300 -700 0 0 0.3 0.3 {}
C {ipin.sym} -400 -460 0 1 {name=p1 lab=inp}
C {ipin.sym} -400 -420 0 1 {name=p2 lab=inn}
C {opin.sym} -400 -380 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -340 0 1 {name=p4 lab=ibias}
C {iopin.sym} -400 -300 0 1 {name=p5 lab=vdd33}
C {iopin.sym} -400 -260 0 1 {name=p6 lab=vdd}
C {iopin.sym} -400 -220 0 1 {name=p7 lab=iovss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB1
l=1.00e-6
w=4.00e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=iovss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MB2
l=1.00e-6
w=4.00e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 30 0 0 {name=l6 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MB4
l=2.00e-6
w=1.00e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 420 30 0 0 {name=l10 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MB7
l=1.00e-6
w=4.00e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 620 30 0 0 {name=l14 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MF3
l=1.00e-6
w=4.00e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 820 30 0 0 {name=l18 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MTN
l=1.00e-6
w=40.00e-6
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1020 30 0 0 {name=l22 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN1
l=0.45e-6
w=20.00e-6
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 30 0 0 {name=l26 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MN2
l=0.45e-6
w=20.00e-6
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1420 30 0 0 {name=l30 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1380 0 0 0 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MC3
l=0.45e-6
w=5.00e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1620 30 0 0 {name=l34 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1580 0 0 0 {name=l35 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MC4
l=0.45e-6
w=5.00e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 0 {name=l37 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1820 30 0 0 {name=l38 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1780 0 0 0 {name=l39 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1820 0 0 0 {name=l40 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MK1
l=1.00e-6
w=80.00e-6
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l41 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 230 0 0 {name=l42 sig_type=std_logic lab=iovss}
C {lab_pin.sym} -20 200 0 0 {name=l43 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 20 200 0 0 {name=l44 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MK2
l=1.00e-6
w=80.00e-6
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l45 sig_type=std_logic lab=a2}
C {lab_pin.sym} 220 230 0 0 {name=l46 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 180 200 0 0 {name=l47 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 220 200 0 0 {name=l48 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=ML1
l=0.13e-6
w=2.00e-6
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l49 sig_type=std_logic lab=y1}
C {lab_pin.sym} 420 230 0 0 {name=l50 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 380 200 0 0 {name=l51 sig_type=std_logic lab=y1}
C {lab_pin.sym} 420 200 0 0 {name=l52 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=ML2
l=0.13e-6
w=2.00e-6
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l53 sig_type=std_logic lab=y2}
C {lab_pin.sym} 620 230 0 0 {name=l54 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 580 200 0 0 {name=l55 sig_type=std_logic lab=y2}
C {lab_pin.sym} 620 200 0 0 {name=l56 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MM1
l=0.13e-6
w=4.00e-6
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l57 sig_type=std_logic lab=pz}
C {lab_pin.sym} 820 230 0 0 {name=l58 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 780 200 0 0 {name=l59 sig_type=std_logic lab=y1}
C {lab_pin.sym} 820 200 0 0 {name=l60 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MM2
l=0.13e-6
w=4.00e-6
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=l61 sig_type=std_logic lab=z}
C {lab_pin.sym} 1020 230 0 0 {name=l62 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 980 200 0 0 {name=l63 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1020 200 0 0 {name=l64 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MI1
l=0.13e-6
w=2.00e-6
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 0 {name=l65 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1220 230 0 0 {name=l66 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1180 200 0 0 {name=l67 sig_type=std_logic lab=z}
C {lab_pin.sym} 1220 200 0 0 {name=l68 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MI3
l=0.13e-6
w=2.00e-6
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 170 0 0 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 230 0 0 {name=l70 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1380 200 0 0 {name=l71 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1420 200 0 0 {name=l72 sig_type=std_logic lab=sub}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=MB3
l=1.00e-6
w=8.00e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 230 0 0 {name=l73 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1620 170 0 0 {name=l74 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1580 200 0 0 {name=l75 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1620 200 0 0 {name=l76 sig_type=std_logic lab=well33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=MB5
l=1.00e-6
w=8.00e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 230 0 0 {name=l77 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1820 170 0 0 {name=l78 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1780 200 0 0 {name=l79 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 200 0 0 {name=l80 sig_type=std_logic lab=well33}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MB6
l=2.00e-6
w=1.00e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 430 0 0 {name=l81 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 370 0 0 {name=l82 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -20 400 0 0 {name=l83 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 400 0 0 {name=l84 sig_type=std_logic lab=well33}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MTP
l=1.00e-6
w=160.00e-6
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 430 0 0 {name=l85 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 220 370 0 0 {name=l86 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 180 400 0 0 {name=l87 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 400 0 0 {name=l88 sig_type=std_logic lab=well33}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MS1
l=1.00e-6
w=80.00e-6
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 430 0 0 {name=l89 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 370 0 0 {name=l90 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 380 400 0 0 {name=l91 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 400 0 0 {name=l92 sig_type=std_logic lab=well33}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=MS2
l=1.00e-6
w=80.00e-6
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 430 0 0 {name=l93 sig_type=std_logic lab=b2}
C {lab_pin.sym} 620 370 0 0 {name=l94 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 580 400 0 0 {name=l95 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 400 0 0 {name=l96 sig_type=std_logic lab=well33}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MC1
l=0.45e-6
w=10.00e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 430 0 0 {name=l97 sig_type=std_logic lab=x1}
C {lab_pin.sym} 820 370 0 0 {name=l98 sig_type=std_logic lab=b1}
C {lab_pin.sym} 780 400 0 0 {name=l99 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 820 400 0 0 {name=l100 sig_type=std_logic lab=well33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MC2
l=0.45e-6
w=10.00e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 430 0 0 {name=l101 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1020 370 0 0 {name=l102 sig_type=std_logic lab=b2}
C {lab_pin.sym} 980 400 0 0 {name=l103 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1020 400 0 0 {name=l104 sig_type=std_logic lab=well33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MF0
l=1.00e-6
w=16.00e-6
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 430 0 0 {name=l105 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 1220 370 0 0 {name=l106 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1180 400 0 0 {name=l107 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 400 0 0 {name=l108 sig_type=std_logic lab=well33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MF1
l=0.45e-6
w=8.00e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 430 0 0 {name=l109 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1420 370 0 0 {name=l110 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 1380 400 0 0 {name=l111 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 400 0 0 {name=l112 sig_type=std_logic lab=well33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MF2
l=0.45e-6
w=8.00e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 430 0 0 {name=l113 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1620 370 0 0 {name=l114 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 1580 400 0 0 {name=l115 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1620 400 0 0 {name=l116 sig_type=std_logic lab=well33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=MT2
l=1.00e-6
w=80.00e-6
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 430 0 0 {name=l117 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1820 370 0 0 {name=l118 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1780 400 0 0 {name=l119 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 400 0 0 {name=l120 sig_type=std_logic lab=well33}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M21
l=0.45e-6
w=16.00e-6
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l121 sig_type=std_logic lab=y1}
C {lab_pin.sym} 20 570 0 0 {name=l122 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 600 0 0 {name=l123 sig_type=std_logic lab=x1}
C {lab_pin.sym} 20 600 0 0 {name=l124 sig_type=std_logic lab=well33}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=M22
l=0.45e-6
w=16.00e-6
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 630 0 0 {name=l125 sig_type=std_logic lab=y2}
C {lab_pin.sym} 220 570 0 0 {name=l126 sig_type=std_logic lab=s2}
C {lab_pin.sym} 180 600 0 0 {name=l127 sig_type=std_logic lab=x2}
C {lab_pin.sym} 220 600 0 0 {name=l128 sig_type=std_logic lab=well33}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MP1
l=0.45e-6
w=64.00e-6
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 630 0 0 {name=l129 sig_type=std_logic lab=a1}
C {lab_pin.sym} 420 570 0 0 {name=l130 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 380 600 0 0 {name=l131 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 600 0 0 {name=l132 sig_type=std_logic lab=wellp}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MP2
l=0.45e-6
w=64.00e-6
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 0 {name=l133 sig_type=std_logic lab=a2}
C {lab_pin.sym} 620 570 0 0 {name=l134 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 580 600 0 0 {name=l135 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 600 0 0 {name=l136 sig_type=std_logic lab=wellp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP3
l=0.13e-6
w=8.00e-6
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 0 {name=l137 sig_type=std_logic lab=pz}
C {lab_pin.sym} 820 570 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l139 sig_type=std_logic lab=pz}
C {lab_pin.sym} 820 600 0 0 {name=l140 sig_type=std_logic lab=wellv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP4
l=0.13e-6
w=8.00e-6
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 630 0 0 {name=l141 sig_type=std_logic lab=z}
C {lab_pin.sym} 1020 570 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l143 sig_type=std_logic lab=pz}
C {lab_pin.sym} 1020 600 0 0 {name=l144 sig_type=std_logic lab=wellv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MI2
l=0.13e-6
w=4.00e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 630 0 0 {name=l145 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1220 570 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l147 sig_type=std_logic lab=z}
C {lab_pin.sym} 1220 600 0 0 {name=l148 sig_type=std_logic lab=wellv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MI4
l=0.13e-6
w=4.00e-6
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 630 0 0 {name=l149 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 570 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 600 0 0 {name=l151 sig_type=std_logic lab=zb}
C {lab_pin.sym} 1420 600 0 0 {name=l152 sig_type=std_logic lab=wellv}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RL1
w=1.0e-6
l=15.0e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=1
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
}
C {lab_pin.sym} 0 770 0 0 {name=l153 sig_type=std_logic lab=x1}
C {lab_pin.sym} 0 830 0 0 {name=l154 sig_type=std_logic lab=cm}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RL2
w=1.0e-6
l=15.0e-6
model=rppd
body=sub
spiceprefix=X
b=0
m=1
lvs_format="R@name @pinlist @body @model w=@w l=@l b=@b m=@m"
}
C {lab_pin.sym} 200 770 0 0 {name=l155 sig_type=std_logic lab=x2}
C {lab_pin.sym} 200 830 0 0 {name=l156 sig_type=std_logic lab=cm}
C {sg13g2_pr/ntap1.sym} 400 800 0 0 {name=RT1
model=ntap1
spiceprefix=X
w=296.75878444e-6
l=0.60121556e-6
lvs_format="tcleval(R@name @pinlist @model A=[ev7 \{ @w * @l \} ] P=[ev7 \{ 2 * ( @w + @l ) \} ] )"
}
C {lab_pin.sym} 400 770 0 0 {name=l157 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 400 830 0 0 {name=l158 sig_type=std_logic lab=well33}
C {sg13g2_pr/ntap1.sym} 600 800 0 0 {name=RT2
model=ntap1
spiceprefix=X
w=74.43512427e-6
l=0.60487573e-6
lvs_format="tcleval(R@name @pinlist @model A=[ev7 \{ @w * @l \} ] P=[ev7 \{ 2 * ( @w + @l ) \} ] )"
}
C {lab_pin.sym} 600 770 0 0 {name=l159 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 600 830 0 0 {name=l160 sig_type=std_logic lab=wellp}
C {sg13g2_pr/ntap1.sym} 800 800 0 0 {name=RT3
model=ntap1
spiceprefix=X
w=64.03432484e-6
l=0.60567516e-6
lvs_format="tcleval(R@name @pinlist @model A=[ev7 \{ @w * @l \} ] P=[ev7 \{ 2 * ( @w + @l ) \} ] )"
}
C {lab_pin.sym} 800 770 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 830 0 0 {name=l162 sig_type=std_logic lab=wellv}
C {sg13g2_pr/ptap1.sym} 1000 800 0 0 {name=RT4
model=ptap1
spiceprefix=X
w=447.61621345e-6
l=1.30378655e-6
lvs_format="tcleval(R@name @pinlist @model A=[ev7 \{ @w * @l \} ] P=[ev7 \{ 2 * ( @w + @l ) \} ] )"
}
C {lab_pin.sym} 1000 770 0 0 {name=l163 sig_type=std_logic lab=iovss}
C {lab_pin.sym} 1000 830 0 0 {name=l164 sig_type=std_logic lab=sub}
