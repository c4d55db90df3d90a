* a subcircuit with no .ends
.subckt isr_term100 padp padn ct iovss
R1 padp ct 50
R2 padn ct 50
