* stand-in legs of 40 and 60 ohm with 10 pF on the centre tap
.subckt isr_term100 padp padn ct iovss
R1 padp ct 40
R2 padn ct 60
C1 ct iovss 10p
.ends
