* term_unequal.spice with the legs exchanged: 60 ohm on padp and 40 ohm on padn
.subckt isr_term100 padp padn ct iovss
R1 padp ct 60
R2 padn ct 40
C1 ct iovss 10p
.ends
