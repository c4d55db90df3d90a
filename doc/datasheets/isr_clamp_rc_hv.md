# isr_clamp_rc_hv

RC-triggered supply clamp on vdd33 for IHP SG13G2: 12,000 um of sg13_hv_nmos (l 0.45 um) whose gate an sg13_hv inverter drives to vdd33 while an rhigh and cap_cmim trigger of about 1 us is still charging. Two cap_cmim from vdd33 to the gate turn it on within the pulse's first nanosecond, and a 20 kohm rhigh holds the gate low on a slow power-up. It is a block (LEF CLASS BLOCK) for the lane's clamp slice.

## Pins

| Pin | Direction | Layer | Connects to |
|---|---|---|---|
| vdd33 | inout | Metal4 | the lane's 3.3 V supply; a plane over the whole cell |
| iovss | inout | Metal3 | the lane's ground, which taps the substrate; a plane over the whole cell |

## Figures

From `signoff run signoff/isr.toml` on the rc-extracted cell.

| Figure | tt | ss |
|---|---|---|
| Voltage at 6 A, 100 ns pulse through 50 ohm (limit 5.3 V) | 3.78 V | 4.36 V |
| Voltage at 0.5, 1 and 2 A | 1.23, 1.52, 2.00 V | 1.35, 1.70, 2.28 V |
| Leakage at 3.6 V (limit 10 uA) | 0.0009 uA | 0.093 uA |
| Peak current on a 10 us ramp to 3.6 V (limit 10 mA) | 0.028 mA | 0.13 mA |
| Peak current on a 1 us ramp to 3.6 V | 5.09 A | 4.22 A |
| Receiver gate peak behind isr_esd_dual and isr_esd_sec, human-body pulse (limit 5.3 V) | 4.71 V | 5.16 V |

| Figure | Value |
|---|---|
| Size | 79.16 x 220.26 um (17,436.0 um2) |
| RC time of the trigger | about 1 us (rhigh w 0.5 um, l 63.29 um; cap_cmim 5.81 pF) |

Snapback, second breakdown and It2 are outside what the kit's models describe and are not checked.

## Use

- The supply must rise no faster than 0 to 3.6 V in 10 us. On a 1 us ramp the clamp triggers and draws amperes until the RC node catches up.
- The cell is taller than a pad-ring slice (180 um), so it does not yet fit the lane's clamp slice as planned.
- Its pins are points at the middle of the rows in the extracted netlist. A lane that feeds the planes from above over their whole area sees less drop than the figures above, which include the planes' spread from those points.
