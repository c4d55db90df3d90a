# isr_esd_dual

Primary ESD protection of one pad for IHP SG13G2: the kit's diodevdd_4kv from pad to vdd33 and diodevss_4kv from iovss to pad, two of each. It is a block (LEF CLASS BLOCK) that the signal slice places between its pad pin and the receiver's secondary stage.

## Pins

| Pin | Direction | Layer | Connects to |
|---|---|---|---|
| pad | inout | Metal2 | the bond pad through the slice's pad pin |
| vdd33 | inout | Metal2 | the lane's 3.3 V supply, held by isr_clamp_rc_hv during a pulse |
| iovss | inout | Metal1 | the lane's ground, which taps the substrate |

## Figures

| Figure | Value | Run |
|---|---|---|
| Size | 79.38 x 53.65 um | `signoff run signoff/isr.toml` (lef, size) |
| Area | 4,258.7 um2 | the same run (isr_esd_dual.area_um2) |
| Wiring capacitance | 172.9 fF over all three nets | the same run (isr_esd_dual.wiring_fF, our abstract-view extraction) |
| Pad capacitance at 1 GHz | not measured yet | padcap bench |
| Gate peak and reverse current under the human-body pulse | not measured yet | chain bench |

Snapback, second breakdown and It2 are outside what the kit's diode models describe and are not checked.

## Use

- Both rails must be clamped by the lane: vdd33 by isr_clamp_rc_hv, and iovss is the lane's ground. The cell relies on no iovdd clamp.
- Feed the pad bus and the two supply buses from both ends. The bus resistances in the specification (section Primary protection) are estimates of up to 1.4 ohm from the middle to an outer diode.
- diodevss_4kv sits in an ntap1 ring on vdd33 and diodevdd_4kv in a ptap1 ring on iovss. Keep other n-type and p-type devices outside these rings.
