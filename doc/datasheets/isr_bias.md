# isr_bias

Self-biased current reference on vdd33 for IHP SG13G2: a beta multiplier of sg13_hv devices and an rppd with a start-up, sourcing about 20 uA out of ibias into the receiver's NMOS diode. It is a block (LEF CLASS BLOCK). The specification's section Bias gives its devices and limits.

## Pins

| Pin | Direction | Layer | Connects to |
|---|---|---|---|
| ibias | inout, sources current | Metal4 | the receiver's NMOS bias diode, near 1 V |
| vdd33 | inout | Metal4 | the lane's 3.3 V supply |
| iovss | inout | Metal4 | the lane's ground, which taps the substrate |

## Figures

From `signoff sim signoff/isr.toml bias` on the extracted netlist, with ibias held at 1.0 V.

| Figure | tt | ss |
|---|---|---|
| ibias at 3.3 V (tt) and 3.0 V (ss) | 20.87 uA | 23.83 uA |
| ibias over vdd33 from 3.0 to 3.6 V | 20.35 to 21.37 uA | 23.83 to 24.81 uA |
| 90% of the final current after a 1 ms ramp from 0 V | 668 us | 646 us |
| The same after a 10 us ramp | 6.64 us | 6.44 us |
| 90% of the final current after release from the held zero-current state | 1.08 ns | 1.93 ns |

| Figure | Value |
|---|---|
| Size | 82.04 x 36.98 um (3,033.8 um2) |

## Use

- The current is meant for a diode-connected NMOS near 1 V. The bench holds ibias at 1.0 V only, and other load voltages are not characterised yet.
- The start-up matters when the loop sits in its zero-current state with vdd33 up. Without it the held loop never starts, while a power-up from every node at 0 starts on its own.
