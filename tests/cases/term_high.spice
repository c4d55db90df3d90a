* stand-in legs of 57.55 ohm, a differential resistance of 115.1 ohm, just over the term_rdiff maximum
.subckt isr_term100 padp padn ct iovss
R1 padp ct 57.55
R2 padn ct 57.55
C1 ct iovss 10p
.ends
