# isr_esd_sec

Secondary ESD protection of one pad for IHP SG13G2: an rppd isolation resistor from pad to gate, and the kit's diodevdd_2kv from gate to vdd33 and diodevss_2kv from iovss to gate, one of each. It is a block (LEF CLASS BLOCK) that the signal slice places between isr_esd_dual and the receiver's input.

## Pins

| Pin | Direction | Layer | Connects to |
|---|---|---|---|
| pad | inout | Metal2 | the trunk of isr_esd_dual, never the slice's pad pin ahead of it; a bus along the bottom edge |
| gate | inout | Metal2 | the receiver's input gates; a bus under the diodes, reachable from the right edge |
| vdd33 | inout | Metal2 | the lane's 3.3 V supply at isr_clamp_rc_hv's buses, through a line that carries no pulse current; a bus along the top edge |
| iovss | inout | Metal1 | the lane's ground at the clamp's buses, through a line that carries no pulse current; a bus under the vdd33 bus |

## Figures

| Figure | Value | Run |
|---|---|---|
| Size | 36.49 x 53.65 um | `signoff run signoff/isr.toml` (lef, size) |
| Area | 1,957.7 um2 | the same run (isr_esd_sec.area_um2) |
| Wiring capacitance | 76.58 fF over all four nets | the same run (isr_esd_sec.wiring_fF, our abstract-view extraction) |
| Isolation resistor | rppd, w 4.0 um, l 7.44 um, b 0 | magic/isr_esd_sec.tcl defaults, equal to the schematic |
| Its resistance, contacts included | 499.7 ohm typical, 451.4 ohm (res_bcs) to 547.9 ohm (res_wcs) | ngspice on the kit's rppd model at 27 C, 10 mV |
| Gate peak under the human-body pulse, with isr_esd_dual and the rc-extracted isr_clamp_rc_hv | 4.563 V (tt), 5.212 V (ss, wiring hot), limit 5.3 V | `signoff run signoff/isr.toml`, chain bench (chain_gate_peak) |
| Largest voltage across the resistor | 6.77 V, about 13.5 mA or 3.4 mA per um of width (IMRPPD 1.2 mA per um is a DC limit) | the same run, chain bench at ss |

Snapback, second breakdown and It2 are outside what the kit's diode models describe and are not checked. The rppd's own capacitance to the substrate is in the kit's model; our extraction drops the capacitors of its body node so that it is not counted twice.

## Use

- The resistor's size comes from ISR_RISO_W and ISR_RISO_L (um, on a 0.01 um grid) when the generator runs. Every size from 300 ohm to 1 kohm at w 2, 4 and 8 um builds clean in the kit's DRC; the schematic must be given the same w and l.
- The cell is fed from its pins as the table says: the pad current from isr_esd_dual's trunk, and the supply references from the hv clamp's own buses, so that the lane's vdd33 track and the clamp's planes stay out of the loop that the gate peak measures. Where it sits (the signal slice, the middle position or the body row beside the receiver) follows the slice's depth budget.
- The netlist carries the resistance of each net from its pin (tools/pulse_paths.py): 1.06 ohm from the pad pin to the resistor and 0.24 ohm from the gate pin to each diode at 25 C, which adds nothing a pulse figure shows beside the 500 ohm resistor.
- The Verilog model (verilog/isr_esd_sec.v) joins pad and gate with a tran, so a structural lane carries the pad's level to the receiver's input in iverilog, and a level driven on gate back to pad. Verilator has no tran, so under it (VERILATOR defined) the model is an assign from pad to gate, one way only. Neither model has the resistor's delay or the diodes. tests/verilog.test runs the first in iverilog and lints the model with Verilator.
- The gate bus is 1 um of Metal2, for the tens of mA that reach the gate. The pad end of the resistor joins the pad bus with Metal2 as wide as its contact.
- diodevss_2kv sits in an ntap1 ring on vdd33 and diodevdd_2kv in a ptap1 ring on iovss, as in isr_esd_dual; the rppd has the generator's p+ guard ring, tied to iovss. Keep other n-type and p-type devices outside these rings.
