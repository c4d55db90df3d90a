# isr_term100

Split LVDS termination with two rppd legs and a centre tap.

## Figures

From `signoff run signoff/isr.toml` on the rc-extracted cell.

<!-- FIGURES FROM THE RUN -->
| Figure | tt | ss | Run |
|---|---|---|---|
| Differential resistance at DC | 99 ohm | 99 ohm | stale |
<!-- END OF FIGURES FROM THE RUN -->

| Figure | Value | Run |
|---|---|---|
| Legs | rppd, w 20 um, l 3.46 um, b 0 | by hand |

## Use

- Keep n-type and p-type ESD devices outside the guard ring.
