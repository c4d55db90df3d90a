hbm zap on vdd against iovss, three sg13_lv inverters

.lib cornerMOSlv.lib mos_tt
.temp 25

* HUMAN-BODY PULSE
* A 4000 V step behind the uncharged 150 pF stands for the charged capacitor
* and keeps vdd at 0 V before the zap. The inductance sets the 2 ns rise;
* an ideal switch instead gives an edge peak that follows the time step.
Vcharge charge 0 pwl(0 0 1n 0 1.01n 4000)
Cstore charge store 150p
Rbody store body 667
Lbody body vdd 0.6u
Cstray vdd 0 1p

* INVERTER CHAIN
Vin in 0 0
XP1 n1 in vdd vdd sg13_lv_pmos w=2u l=0.13u
XN1 n1 in 0 0 sg13_lv_nmos w=1u l=0.13u
XP2 n2 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XN2 n2 n1 0 0 sg13_lv_nmos w=1u l=0.13u
XP3 n3 n2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XN3 n3 n2 0 0 sg13_lv_nmos w=1u l=0.13u

@CLAMP@

.control
set num_threads=1
stop after 100000
tran 10p 600n 0 0.1n
let steps = length(time)
let end = time[steps - 1]
echo steps = $&steps
if end < 599.9n
  echo step bound or step failure before 600 ns
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata @DATA@ @NODES@
quit 0
.endc
.end
