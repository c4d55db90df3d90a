* a subcircuit whose ports leave out ct
.subckt isr_term100 padp padn iovss
R1 padp mid 50
R2 padn mid 50
C1 mid iovss 10p
.ends
