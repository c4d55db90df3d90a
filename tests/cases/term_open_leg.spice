* stand-in with the padp leg open at its pad end
.subckt isr_term100 padp padn ct iovss
R1 leg ct 50
R2 padn ct 50
C1 ct iovss 10p
.ends
