* wiring as Magic writes it, with values in each form a hand netlist may use, beside device and capacitor lines
.subckt isr_wiring vdd iovss
X0 vdd rc iovss rhigh w=0.5e-6 l=78e-6 m=1 b=0
X1 rc iovss cap_cmim w=55e-6 l=55e-6 m=1
Rw0 vdd vdd__label0xn1 2.0
Rw1 vdd__label0xn1 rc 1.5k
Rw2 rc iovss 2meg
Rw3 iovss iovss__label1xt0 1.59958e-2
Rw4 iovss__label1xt0 iovss__label1xt1 4mohm
Rw5 iovss__label1xt1 iovss
* a joined value
+ 10
Cw0 vdd iovss 1.25f
.ends isr_wiring
.control
reset
.endc
