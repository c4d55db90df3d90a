# isr_term100

Split LVDS termination for IHP SG13G2: an rppd leg of about 50 ohm from padp to ct and another from padn to ct, and two cap_cmim from ct to iovss that hold the centre tap at iovss for the common mode. It is a block (LEF CLASS BLOCK) with no logic.

## Pins

| Pin | Direction | Layer | Connects to |
|---|---|---|---|
| padp | inout | Metal3 | the lane's padp, on a bar along the bottom edge |
| padn | inout | Metal3 | the lane's padn, on a bar along the bottom edge |
| ct | inout | Metal2 | the centre tap, a bus across the legs' upper ends |
| iovss | inout | Metal1 | the lane's ground, which taps the substrate through the legs' guard rings |

## Figures

| Figure | Value | Run |
|---|---|---|
| Size | 149.40 x 88.70 um | `signoff run signoff/isr.toml` (lef, size) |
| Area | 13,251.8 um2 | the same run (isr_term100.area_um2) |
| Wiring capacitance | 162.4 fF over all four nets, with 15 resistors | the same run (isr_term100.wiring_fF, rc extraction) |
| Legs | rppd, w 20 um, l 3.46 um, b 0, 48.47 ohm each by hand | magic/isr_term100.tcl, equal to the schematic |
| Capacitors | two cap_cmim of 70 x 70 um, 14.72 pF together by hand | the same |
| Differential resistance at DC | 100.31 ohm (tt), 110.78 ohm (ss), limit 85 to 115 ohm | `signoff sim signoff/isr.toml term`, rc-extracted |
| Differential impedance at 1 GHz | 100.31 ohm (tt), 110.78 ohm (ss) | the same |
| Centre-tap capacitance | 14.87 pF (tt), 16.35 pF (ss) | the same |
| Common-mode impedance at 1 GHz | 28.69 ohm (tt), 30.82 ohm (ss) | the same |

## Use

- The cell is wider than a slice and does not fit the capacitor rows reserved in the slice template. Its place in the lane waits for the lane's new floor plan.
- Each leg's guard ring is the generator's p+ ring, tied to iovss. Keep n-type and p-type ESD devices outside it.
- A pulse between padp and padn crosses both legs. Their peak current per um of width is above IMRPPD, which is a DC limit, as for the isolation resistor of isr_esd_sec.
