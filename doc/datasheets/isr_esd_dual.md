# isr_esd_dual

Primary ESD protection of one pad for IHP SG13G2: the kit's diodevdd_4kv from pad to vdd33 and diodevss_4kv from iovss to pad, four up and three down by default (ISR_UP and ISR_DOWN from 2 to 4). It is a block (LEF CLASS BLOCK) that the signal slice places 3.5 um above its pad pin, under the ring's bands, between the pad and the receiver's secondary stage.

## Pins

| Pin | Direction | Use | Layer | Where | Connects to |
|---|---|---|---|---|---|
| pad | inout | signal | Metal2 | x 5 to 75 um, y 56.5 to 62.5 um, on the trunk between the diode rows | the slice's pad pin through a riser sized for 6 A, whose vias land in the free row at y 60 to 66 um of the slice |
| vdd33 | inout | power | Metal2 | y 130.5 to 136.5 um, on the bus along the top edge | the lane's vdd33 track, whose vias land in the free row at y 134 to 140 um of the slice; held by isr_clamp_rc_hv during a pulse |
| iovss | inout | ground | Metal2 | y 3.5 to 12.5 um, on the bus along the bottom edge | the ring's iovss band through Via2; the lane's ground, which taps the substrate |

## Figures

| Figure | Value | Run |
|---|---|---|
| Size | 80.00 x 137.50 um | `signoff run signoff/isr.toml` (lef, size) |
| Area | 11,000.0 um2 | the same run (isr_esd_dual.area_um2) |
| Wiring capacitance | 370.5 fF over all three nets (pad to vdd33 118.8 fF, pad to iovss 93.3 fF, vdd33 to iovss 158.4 fF) | the same run (isr_esd_dual.wiring_fF, our abstract-view extraction) |
| Wiring resistance from the pad pin | 0.23 to 0.25 ohm to each up diode, 0.19 ohm to each down diode, at 25 C | build/abstract/isr_esd_dual.paths.txt (tools/pulse_paths.py) |
| Pad capacitance of the chain at 1 GHz, pad at 1.2 V, with isr_esd_sec and the receiver's input pair | 632.5 fF (tt), 639.8 fF (ss), over the 500 fF bound | `signoff run signoff/isr.toml`, padcap bench (pad_cap, pending) |
| Pad peak under the human-body pulse, with isr_esd_sec and the rc-extracted isr_clamp_rc_hv, wiring hot at ss | 11.074 V (tt), 11.945 V (ss) | the same run, chain bench |
| Largest current through a reverse-biased ESD junction | 0 mA (tt), 0.0161 mA (ss), limit 1 mA | the same run, chain bench (chain_reverse) |

Snapback, second breakdown and It2 are outside what the kit's diode models describe and are not checked.

## Use

- Both rails must be clamped by the lane: vdd33 by isr_clamp_rc_hv, and iovss is the lane's ground. The cell relies on no iovdd clamp.
- Feed each pin where the table says. The netlist's resistance networks start at the pins, so a feed elsewhere is not what the pulse figures measured. From the pad pin each up diode is 0.23 to 0.25 ohm away and each down diode 0.19 ohm, at 25 C (doc/spec.md, section Primary protection).
- isr_esd_sec joins the trunk, never the slice's pad pin ahead of it.
- The pad capacitance from the extraction is 212.1 fF with the default counts, of which 135.3 fF is the kit diodes' own metal and 76.8 fF our wiring.
- diodevss_4kv sits in an ntap1 ring on vdd33 and diodevdd_4kv in a ptap1 ring on iovss. The ntap1 rings touch and share one NWell. Keep other n-type and p-type devices outside these rings.
