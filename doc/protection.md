# Protection study

The protection of one pad is two stages on the lane's own rails. isr_esd_dual holds the primaries, diodevdd_4kv from pad to vdd33 and diodevss_4kv from iovss to pad. isr_esd_sec holds the secondaries behind an rppd isolation resistor, diodevdd_2kv from gate to vdd33 and diodevss_2kv from iovss to gate. vdd33 is held by an RC-triggered clamp. Until isr_clamp_rc_hv exists, the clamp is a stand-in drawn in the bench from kit devices (rhigh and cap_cmim trigger of about 1 us, one sg13_hv inverter, and the clamp FET as sg13_hv_nmos in fingers of 50 um).

We sized three things against the 5.3 V gate limit (BVDSSNHV045 minimum, SG13G2 Process Specification, section 2.4), the 1 mA reverse-current limit and the 500 fF pad capacitance bound: the number of primaries, the isolation resistor and the stand-in clamp. Every figure below comes from our extracted netlists of isr_esd_dual and isr_esd_sec.

## Chosen design

| Part | Choice |
|---|---|
| Primaries | 4 diodevdd_4kv up, 3 diodevss_4kv down (isr_esd_dual defaults) |
| Isolation resistor | rppd w 4.0 um, l 7.44 um, 499.7 ohm typical |
| Secondaries | one diodevdd_2kv, one diodevss_2kv |
| vdd33 clamp stand-in | 20,000 um of sg13_hv_nmos, l 0.45 um, 400 fingers, driven by a 4,000 um PMOS |

Figures of `signoff run signoff/isr.toml` (through `make test`), chain and padcap benches:

| Corner | gate_peak_v | pad_peak_v | reverse_ma | pad_cap_ff |
|---|---|---|---|---|
| tt | 4.453 | 9.707 | 0.000000 | 647.65 |
| ss | 5.146 | 9.928 | 0.000006 | 655.00 |

At both corners the gate peak comes from a positive zap on the pad against iovss with the textbook network, across the gate and bulk of the NMOS input device. The secondaries hold the gate one diode drop over vdd33, so the figure is the clamp's voltage plus a diode: vdd33 peaks at 3.55 V (tt) and 4.36 V (ss) in that case.

The pad capacitance is 148 to 155 fF over the 500 fF bound, so pad_cap stays on the pending list with its figure. Of the 648 fF at tt, about 300 fF are the primaries' junctions, 135 fF the metal inside the kit diode cells, 92 fF our wiring in isr_esd_dual and the rest the secondary stage and the receiver's input pair behind the resistor.

### Cases at the chosen design

Per-case figures from the same run (the method is the ladder's rung that finished the case):

| Case | Method | Gate tt | Pad tt | Gate ss | Pad ss |
|---|---|---|---|---|---|
| iovss, positive, textbook | gear | 4.453 | 9.707 | 5.146 | 9.928 |
| iovss, positive, Figure 2.1 | gear | 3.521 | 5.416 | 4.038 | 5.586 |
| iovss, negative, textbook | gear | 0.993 | 6.646 | 0.872 | 6.610 |
| iovss, negative, Figure 2.1 | gear | 0.929 | 3.573 | 0.802 | 3.521 |
| vdd33, positive, textbook | gear | 0.874 | 7.038 | 0.774 | 6.985 |
| vdd33, positive, Figure 2.1 | gear | 0.861 | 3.714 | 0.752 | 3.649 |
| vdd33, negative, textbook | gear | 3.607 | 9.319 | 4.212 | 9.555 |
| vdd33, negative, Figure 2.1 | gear | 2.684 | 5.287 | 3.170 | 5.459 |

Every case finished on relaxed gear; no case needed trap and none was missed.

## Candidates

`tclsh study/chain/sweep.tcl` builds each variant with the project's own rules into study/chain/run (`make BUILD=... ISR_UP=... ISR_DOWN=...`, `ISR_RISO_L=...`), extracts it, and runs the chain and padcap benches at tt and ss with the kit's corner sections. The table is study/chain/results.txt of that run.

| Up, down | rppd l (um) | Clamp (um) | Gate tt / ss (V) | Pad tt / ss (V) | Reverse tt / ss (mA) | Pad cap tt / ss (fF) |
|---|---|---|---|---|---|---|
| 2, 2 | 7.44 | 20,000 | 4.48 / 5.18 | 13.34 / 13.72 | 484 / 458 | 426 / 428 |
| 3, 2 | 7.44 | 20,000 | 4.46 / 5.16 | 12.06 / 12.31 | 0.165 / 0.0098 | 499 / 503 |
| 3, 3 | 7.44 | 20,000 | 4.47 / 5.17 | 11.69 / 11.92 | 0.164 / 0.0098 | 575 / 580 |
| 4, 2 | 7.44 | 20,000 | 4.45 / 5.15 | 12.06 / 12.31 | 0 / 0.0064 | 573 / 579 |
| 4, 3 | 7.44 | 20,000 | 4.45 / 5.15 | 9.71 / 9.93 | 0 / 0.000006 | 648 / 655 |
| 5, 3 | 7.44 | 20,000 | 4.44 / 5.13 | 9.32 / 9.55 | 0 / 0.000006 | 708 / 717 |
| 4, 3 | 4.35 (300 ohm) | 20,000 | 4.48 / 5.18 | 9.70 / 9.92 | 0 / 0.000006 | 661 / 671 |
| 4, 3 | 15.14 (1 kohm) | 20,000 | 4.40 / 5.00 | 9.71 / 9.93 | 0 / 0.000006 | 611 / 615 |
| 4, 3 | 7.44 | 10,000 | 4.97 / 5.58 | 10.46 / 11.06 | 0 / 0.000006 | 648 / 655 |
| 4, 3 | 7.44 | 15,000 | 4.67 / 5.34 | 9.89 / 10.22 | 0 / 0.000006 | 648 / 655 |
| 4, 3 | 7.44 | 25,000 | 4.43 / 5.00 | 10.00 / 9.84 | 0 / 0.000006 | 648 / 655 |

What decided:

- The clamp sets the gate peak. At ss, 10,000 um gives 5.58 V and 15,000 um 5.34 V, both over the limit, so the stand-in is 20,000 um (5.15 V). The clamp that isr_clamp_rc_hv draws must hold vdd33 at or under 4.36 V during the textbook pulse at ss, as this stand-in does.
- The primaries set the reverse current. Two of each drive 0.46 to 0.48 A through the down diodes in breakdown. With three up, the down diodes conduct 0.16 to 0.17 mA in reverse at tt during the positive textbook zap against iovss. That is under the 1 mA row, but breakdown current rises steeply with voltage, and the metal drop below comes on top of it. Four up and three down leave the pad at 9.7 to 9.9 V and the largest reverse current at 6 nA (ss), so we keep them.
- The isolation resistor moves the gate by 0.08 to 0.18 V between 300 ohm and 1 kohm, and the pad capacitance by 50 fF. We keep 500 ohm, because 1 kohm with the receiver's input (about 110 fF plus the secondaries and wiring, near 190 fF) puts the input pole near 0.8 GHz, below what the 2 Gb/s goal needs.
- No candidate with a clean reverse margin meets 500 fF. Three up and two down come closest and still miss at ss (503 fF). The bound and the kit devices cannot both be met with the primaries this study allows, so pad_cap stays pending.

## Isolation resistor current

The largest voltage across the resistor is 6.01 V (tt, zap against vdd33, positive, textbook), so about 12 mA, or 3.0 mA per um of its 4 um width. IMRPPD (SG13G2 Process Specification, section 2.8) is 1.2 mA per um, a DC lifetime limit. We report the ratio as a caveat and do not limit it.

## Not modelled

- Snapback, second breakdown and It2 are outside the PSP and diode models, and were not checked. Every chain report says so.
- Metal and via resistance on the pulse path is not in the netlists, which carry capacitance only. By hand (doc/spec.md, section Primary protection) the worst diode is 0.236 ohm from the pad's ends on the up side and vdd33 adds 0.131 ohm. At the textbook pulse's 6 A, the trunk (0.087 ohm) carries all of it and each up strap (0.149 ohm) a quarter, so the pad rises about 0.5 + 0.2 V, and the vdd33 strap and bus add up to 0.8 V more. We take about 1.5 V as the bound to add to pad_peak_v, and the same drop moves the down diodes' reverse voltage toward their breakdown. The gate follows vdd33 where the secondaries tie to it, so any drop on vdd33 between the clamp and isr_esd_sec adds to gate_peak_v as well. The chain holds no such drop.
- The lane's vdd33 track between the clamp slice and a signal slice is not in the chain.

## Checks of the benches

- Peak current into a short against the hand value of the series RLC (tests/pulse.test): 5.7953 A against 5.7950 A (textbook, V/R 6.0 A) and 2.5987 A against 2.5986 A (Figure 2.1, V/R 2.67 A). The 10 to 90% rise is 1.778 ns against 1.779 ns and 1.889 ns against 1.890 ns; 2.2 L/R is 1.98 ns and 2.05 ns.
- Pad capacitance of the four up and three down primaries alone against the sum of their junction capacitances from the kit's model cards at a pad bias of 1.2 V (tests/chain.test): 297.36 fF measured, 297.6 fF by hand.
- Relaxed gear against relaxed trap on the textbook positive zap against iovss with a 10,000 um clamp (tests/pulse.test): gate 4.978 V and 4.970 V, pad 10.460 V and 10.460 V.
- A deck whose source steps every picosecond stops at the step count (200,000 points) on both rungs and is reported as a miss (tests/pulse.test).

## Area

Against the lane's 43,200 um2, the chosen protection does not fit with the rest of the lane. Two isr_esd_dual take 22,560 um2 (52%) and two isr_esd_sec 3,915 um2 (9%). A 20,000 um clamp at the density of our review's estimate (about 9,600 um2 for 10,000 um) needs about 19,200 um2 (44%), before the termination, receiver, bias and the two vdd clamps. The lane's floor plan must be revisited before the lane is drawn, and we record this as finding OF-3 in the review table.
