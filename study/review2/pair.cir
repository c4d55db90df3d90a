plain sg13_hv_nmos pair, gain at 500 MHz against input common mode

.lib cornerMOShv.lib mos_@CORNER@
.temp @TEMP@

* SUPPLY AND INPUTS
Vsupply vdd33 0 @VDD33@
Vcommon common 0 1.2
Vplus inp common dc 0 ac 0.5
Vminus inn common dc 0 ac 0.5 180

* PAIR
Rplus vdd33 outn 3k
Rminus vdd33 outp 3k
XM1 outn inp tail 0 sg13_hv_nmos w=10u l=0.45u
XM2 outp inn tail 0 sg13_hv_nmos w=10u l=0.45u

* TAIL MIRROR
* The tail is a mirror, not an ideal source, so that it can starve at low
* common mode as the real stage would.
Ireference vdd33 mirror 200u
XM3 mirror mirror 0 0 sg13_hv_nmos w=20u l=1u ng=2
Vsense tail sink 0
XM4 sink mirror 0 0 sg13_hv_nmos w=20u l=1u ng=2

.control
set num_threads=1
foreach common @COMMONS@
  alter vcommon dc = $common
  op
  let tail_ua = i(vsense) * 1e6
  echo tail $common $&tail_ua
  ac lin 1 500meg 500meg
  let gain = mag(v(outp) - v(outn))
  echo gain $common $&gain
end
quit 0
.endc
.end
