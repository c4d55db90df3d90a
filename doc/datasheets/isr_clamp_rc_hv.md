# isr_clamp_rc_hv

RC-triggered supply clamp on vdd33 for IHP SG13G2: 12,000 um of sg13_hv_nmos (l 0.45 um) whose gate an sg13_hv inverter drives to vdd33 while an rhigh and cap_cmim trigger of about 1 us is still charging. Two cap_cmim from vdd33 to the gate turn it on within the pulse's first nanosecond, and a 20 kohm rhigh holds the gate low on a slow power-up. It is a block (LEF CLASS BLOCK) shaped for the lane's body row, fed at its bottom edge.

## Pins

| Pin | Direction | Layer | Connects to |
|---|---|---|---|
| vdd33 | inout | TopMetal2 | the lane's vdd33 track, at the middle of the bottom edge; a TopMetal2 plate that comes down through a gap in the MIMs onto the Metal4 plane over the drain bus |
| iovss | inout | Metal2 | the lane's iovss return, at the middle of the bottom edge; a Metal2 sheet to the source bus and a Metal3 plane over the whole cell |

## Figures

From `signoff run signoff/isr.toml` on the rc-extracted cell, with the wiring scaled to 125 C at ss.

| Figure | tt | ss |
|---|---|---|
| Voltage at 6 A, 100 ns pulse through 50 ohm (limit 5.3 V) | 3.61 V | 4.36 V |
| Voltage at 0.5, 1 and 2 A | 1.22, 1.49, 1.95 V | 1.36, 1.71, 2.29 V |
| Leakage at 3.6 V (limit 10 uA) | 0.0009 uA | 0.093 uA |
| Peak current on a 10 us ramp to 3.6 V (limit 10 mA) | 0.029 mA | 0.12 mA |
| Peak current on a 1 us ramp to 3.6 V | 5.54 A | 4.27 A |
| Receiver gate peak behind isr_esd_dual and isr_esd_sec, human-body pulse (limit 5.3 V) | 4.56 V | 5.21 V |

| Figure | Value |
|---|---|
| Size | 211.96 x 110.58 um (23,438.5 um2) |
| RC time of the trigger | about 1 us (rhigh w 0.5 um, l 63.33 um; cap_cmim 5.80 pF) |

Snapback, second breakdown and It2 are outside what the kit's models describe and are not checked.

## Use

- The supply must rise no faster than 0 to 3.6 V in 10 us. On a 1 us ramp the clamp triggers and draws amperes until the RC node catches up.
- Its 240 fingers stand in one row, so the cell fits the lane's body row (240 um wide, at most 180 um deep) with its bottom edge against the ring row.
- Its pins are points at the middle of the bottom edge in the extracted netlist, where the lane feeds the whole edge. The long via regions are drawn in pieces of about 10 um, so that the extraction spreads the feed, but a feed along the whole edge sees somewhat less drop than the figures above.
