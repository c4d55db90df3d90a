* isr_term100 as xschem writes it, which has no MOS device
.subckt isr_term100 padp padn ct iovss
XR1 padp ct iovss rppd w=20.0e-6 l=3.46e-6 m=1 b=0
XR2 padn ct iovss rppd w=20.0e-6 l=3.46e-6 m=1 b=0
XC1 iovss ct cap_cmim w=70.0e-6 l=70.0e-6 m=1
.ends
