# isr_esd_dual

Primary ESD protection of one pad for IHP SG13G2: the kit's diodevdd_4kv from pad to vdd33 and diodevss_4kv from iovss to pad, four up and three down by default (ISR_UP from 2 to 5, ISR_DOWN from 2 to 4). It is a block (LEF CLASS BLOCK) that the signal slice places between its pad pin and the receiver's secondary stage.

## Pins

| Pin | Direction | Layer | Connects to |
|---|---|---|---|
| pad | inout | Metal2 | the bond pad through the slice's pad pin; a trunk between the two diode rows and a bus along the bottom edge |
| vdd33 | inout | Metal1 | the lane's 3.3 V supply, held by isr_clamp_rc_hv during a pulse; a bus under the up diodes |
| iovss | inout | Metal2 | the lane's ground, which taps the substrate; a bus along the top edge |

## Figures

| Figure | Value | Run |
|---|---|---|
| Size | 80.00 x 141.00 um | `signoff run signoff/isr.toml` (lef, size) |
| Area | 11,280.0 um2 | the same run (isr_esd_dual.area_um2) |
| Wiring capacitance | 402.6 fF over all three nets (pad to vdd33 123.1 fF, pad to iovss 103.9 fF, vdd33 to iovss 175.5 fF) | the same run (isr_esd_dual.wiring_fF, our abstract-view extraction) |
| Pad capacitance of the chain at 1 GHz, pad at 1.2 V, with isr_esd_sec and the receiver's input pair | 647.65 fF (tt), 655.0 fF (ss), over the 500 fF bound | `signoff run signoff/isr.toml`, padcap bench (pad_cap, pending) |
| Pad peak under the human-body pulse, with isr_esd_sec and the rc-extracted isr_clamp_rc_hv | 10.748 V (tt), 11.250 V (ss) | the same run, chain bench |
| Largest current through a reverse-biased ESD junction | 0 mA (tt), 6 nA (ss), limit 1 mA | the same run, chain bench (chain_reverse) |

Snapback, second breakdown and It2 are outside what the kit's diode models describe and are not checked.

## Use

- Both rails must be clamped by the lane: vdd33 by isr_clamp_rc_hv, and iovss is the lane's ground. The cell relies on no iovdd clamp.
- Feed the pad trunk between the rows and the two supply buses from both ends. The specification (section Primary protection) estimates 0.11 to 0.25 ohm from a pin's ends to the farthest diode. The pad's column down to the bottom edge is about 5 ohm and carries no pulse.
- The pad capacitance from the extraction is 227.1 fF with the default counts, of which 135.3 fF is the kit diodes' own metal and 91.8 fF our wiring.
- diodevss_4kv sits in an ntap1 ring on vdd33 and diodevdd_4kv in a ptap1 ring on iovss. The ntap1 rings touch and share one NWell. Keep other n-type and p-type devices outside these rings.
