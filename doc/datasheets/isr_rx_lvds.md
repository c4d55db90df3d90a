# isr_rx_lvds

LVDS receiver for IHP SG13G2 over the full TIA/EIA-644 input range: a rail-to-rail sg13_hv input stage on vdd33 with common-mode feedback, a second sg13_hv stage, and an sg13_lv comparator and output buffer on vdd that give a 1.2 V CMOS output. It takes its bias current from isr_bias. It is a block (LEF CLASS BLOCK). The specification's section Receiver gives its devices and limits.

## Pins

| Pin | Direction | Layer | Connects to |
|---|---|---|---|
| inp, inn | input | Metal4, left edge | the pads, through isr_esd_dual and isr_esd_sec (gate) |
| out | output | Metal4, right edge | the core; follows inp while inp and inn differ |
| ibias | inout | Metal4, left edge | ibias of isr_bias |
| vdd33 | inout, power | Metal4, left edge | the lane's 3.3 V supply |
| vdd | inout, power | Metal4, right edge | the core's 1.2 V supply |
| iovss | inout, ground | Metal4, left edge | the lane's ground, which taps the substrate |

## Figures

From `signoff run signoff/isr.toml` on the extracted netlist, with isr_bias and 20 fF on out. Inputs in antiphase, each through 50 ohm, with linear edges of 150 ps.

| Figure | tt | ss |
|---|---|---|
| Highest PRBS-7 rate, 350 mV at 1.2 V common mode | 2.0 Gb/s (top of the list) | 2.0 Gb/s |
| The same, 100 mV at 0.05 V | 2.0 Gb/s (top of the list) | 1.5 Gb/s |
| The same, 100 mV at 2.35 V | 2.0 Gb/s (top of the list) | 1.5 Gb/s |
| Delay, 350 mV at 1.2 V | 544 ps | 657 ps |
| Delay, 100 mV at 0.05 V and at 2.35 V | 637 and 640 ps | 788 and 898 ps |
| Output swing | 1.20 V | 1.08 V |
| Current from vdd33 (receiver only) | 1.22 mA | 1.35 mA |
| Current from vdd | 0.38 mA | 0.36 mA |
| Input capacitance per pin at 1 GHz, inp high | 125.4 fF | 122.9 fF |
| The same with inp and inn equal | 130.5 fF | 124.8 fF |

| Figure | Value |
|---|---|
| Input offset over 30 mismatch samples at tt | -3.36 to +8.85 mV (sigma 3.42 mV), limit 25 mV |
| Size | 166.52 x 62.54 um (10,414.2 um2) |
| Wiring capacitance | 736.5 fF over all nets (isr_rx_lvds.wiring_fF) |

## Use

- The Verilog model (verilog/isr_rx_lvds.v) drives out to inp while inp and inn differ and to x while they are equal. There is no hysteresis and no fail-safe state, so an open or shorted input pair gives an undefined output.
- ibias must come from isr_bias or a source of about 20 uA into 1 V. Without it the receiver draws no current and out is undefined.
- The figures hold for a core load of 20 fF on out. Liberty views and Verilog delays are not yet characterised.
- The input pins carry the gates of both input pairs and nothing else. In the lane they sit behind isr_esd_sec, whose 500 ohm isolation resistor forms a pole with the input capacitance below.
