# isr_clamp_rc_lv

RC-triggered supply clamp on vdd for IHP SG13G2: 4,500 um of sg13_lv_nmos (l 0.13 um) whose gate an sg13_lv inverter drives to vdd while an rhigh and cap_cmim trigger of about 1 us is still charging. The lane holds two, one in each signal slice, and the figures below are for the pair in parallel. It is a block (LEF CLASS BLOCK).

## Pins

| Pin | Direction | Layer | Connects to |
|---|---|---|---|
| vdd | inout | Metal4 | the lane's 1.2 V supply; a plane over the whole cell |
| iovss | inout | Metal3 | the lane's ground, which taps the substrate; a plane over the whole cell |

## Figures

From `signoff run signoff/isr.toml` on two rc-extracted cells in parallel.

| Figure | tt | ss |
|---|---|---|
| Voltage at 6 A, 100 ns pulse through 50 ohm (limit 2.0 V) | 1.50 V | 1.84 V |
| Voltage at 0.5, 1 and 2 A | 0.67, 0.80, 1.01 V | 0.69, 0.85, 1.10 V |
| Leakage at 1.32 V (limit 20 uA) | 0.90 uA | 6.97 uA |
| Leakage at 1.32 V and 125 C (limit 50 uA) | 46.8 uA | 6.97 uA |
| Peak current on a 10 us ramp to 1.32 V (limit 10 mA) | 0.012 mA | 0.023 mA |
| Peak current on a 1 us ramp to 1.32 V | 3.63 A | 2.89 A |

| Figure | Value |
|---|---|
| Size | 58.66 x 103.22 um (6,054.9 um2) |
| RC time of the trigger | about 1 us (rhigh w 0.5 um, l 47.56 um; cap_cmim 7.73 pF) |

Snapback, second breakdown and It2 are outside what the kit's models describe and are not checked.

## Use

- Place exactly two per lane. The 6 A figure leaves 0.16 V under the limit at ss with hot wiring and the hot leakage 3.2 uA, so neither a third instance (leakage) nor one alone (voltage) meets the rows.
- The supply must rise no faster than 0 to 1.32 V in 10 us.
- The cell does not fit beside isr_esd_dual and isr_esd_sec in a signal slice as the plan has it.
