* RC-TRIGGERED CLAMP
Rtrigger vdd rc 100k
Ctrigger rc 0 10p
XPT gate rc vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4
XNT gate rc 0 0 sg13_lv_nmos w=10u l=0.13u
XMC vdd gate 0 0 sg13_lv_nmos w=1000u l=0.13u ng=100
