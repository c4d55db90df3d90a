* stand-in legs of 42.45 ohm, a differential resistance of 84.9 ohm, just under the term_rdiff minimum
.subckt isr_term100 padp padn ct iovss
R1 padp ct 42.45
R2 padn ct 42.45
C1 ct iovss 10p
.ends
