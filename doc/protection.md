# Protection study

The protection of one pad is two stages on the lane's own rails. isr_esd_dual holds the primaries, diodevdd_4kv from pad to vdd33 and diodevss_4kv from iovss to pad. isr_esd_sec holds the secondaries behind an rppd isolation resistor, diodevdd_2kv from gate to vdd33 and diodevss_2kv from iovss to gate. vdd33 is held by isr_clamp_rc_hv, an RC-triggered clamp (doc/spec.md, section Supply clamps). The study below sized the clamp with a stand-in drawn in the bench from kit devices (rhigh and cap_cmim trigger of about 1 us, one sg13_hv inverter, and the clamp FET as sg13_hv_nmos in fingers of 50 um), which the chain bench still draws when given `--clamp WIDTH`. The chain bench of the sign-off run uses the rc-extracted isr_clamp_rc_hv.

We sized three things against the 5.3 V gate limit (BVDSSNHV045 minimum, SG13G2 Process Specification, section 2.4), the 1 mA reverse-current limit and the 500 fF pad capacitance bound: the number of primaries, the isolation resistor and the clamp. Every figure below comes from our extracted netlists of isr_esd_dual and isr_esd_sec.

## Chosen design

| Part | Choice |
|---|---|
| Primaries | 4 diodevdd_4kv up, 3 diodevss_4kv down (isr_esd_dual defaults) |
| Isolation resistor | rppd w 4.0 um, l 7.44 um, 499.7 ohm typical |
| Secondaries | one diodevdd_2kv, one diodevss_2kv |
| vdd33 clamp | isr_clamp_rc_hv: 12,000 um of sg13_hv_nmos, l 0.45 um, 240 fingers in one row of six segments between substrate tie columns, with about 17 pF from vdd33 to its gate, fed at its bottom edge and extracted with resistance |

Figures of `signoff run signoff/isr.toml`, chain and padcap benches. Since the review after the six cells (findings LR-1 to LR-4) the netlists of isr_esd_dual and isr_esd_sec carry the resistance of every pulse path, the hv clamp is fed at the edge where the lane feeds it, and every wiring resistor is scaled to 125 C at ss:

| Corner | gate_peak_v | pad_peak_v | reverse_ma | pad_cap_ff |
|---|---|---|---|---|
| tt | 4.551 | 11.065 | 0.000000 | 632.50 |
| ss | 5.234 | 11.928 | 0.011201 | 639.84 |

The same bench before the metal went in (old cells, clamp pins at the middle of its rows, cold wiring) gave 4.711 and 5.158 V of gate, 10.749 and 11.249 V of pad and 0 and 0.000006 mA in reverse. Step by step at ss, each on the old clamp: the primaries' metal alone (cold) gave 5.170 V, 11.741 V and 0.000183 mA; with hot wiring as well, 5.448 V, 12.174 V and 2.18 mA, over both rows. The reshaped clamp fed at its edge, with its source strips joined to the iovss plane along their length, brings the rows back under their limits, with 66 to 86 mV on the gate and a reverse current that is small but 1,900 times the old one.

At both corners the gate peak comes from a positive zap on the pad against iovss with the textbook network, across the gate and bulk of the NMOS input device, at the pulse's current maximum. The secondaries hold the gate one diode drop over vdd33, so the figure is the clamp's voltage plus a diode. The tlp bench of the same run puts the clamp at 3.59 V (tt) and 4.35 V (ss) at 6 A. At ss the gate peaks in the pulse's first 0.2 ns, and that peak changes from one extraction of the hv clamp to the next: a second library run of the same layout read 5.214 V.

The pad capacitance is 133 to 140 fF over the 500 fF bound, so pad_cap stays on the pending list with its figure. Removing the pad bus and its column took 15 fF off the primaries' wiring (227.1 to 212.1 fF in the abstract-view netlist). About 300 fF of the rest are the primaries' junctions, 135 fF the metal inside the kit diode cells, 77 fF our wiring in isr_esd_dual and the rest the secondary stage and the receiver's input pair behind the resistor.

### Cases at the chosen design

Per-case figures of the run before the metal went in (cold wiring, clamp pins at the middle of its rows) (the method is the ladder's rung that finished the case):

| Case | Method | Gate tt | Pad tt | Gate ss | Pad ss |
|---|---|---|---|---|---|
| iovss, positive, textbook | gear | 4.710 | 10.748 | 5.158 | 11.250 |
| iovss, positive, Figure 2.1 | gear | 3.228 | 5.999 | 3.440 | 6.258 |
| iovss, negative, textbook | gear | 0.994 | 6.681 | 0.872 | 6.645 |
| iovss, negative, Figure 2.1 | gear | 0.929 | 3.583 | 0.802 | 3.532 |
| vdd33, positive, textbook | gear | 0.913 | 7.075 | 0.807 | 7.022 |
| vdd33, positive, Figure 2.1 | gear | 0.884 | 3.726 | 0.773 | 3.661 |
| vdd33, negative, textbook | gear | 4.144 | 10.355 | 4.660 | 10.874 |
| vdd33, negative, Figure 2.1 | gear | 2.698 | 5.858 | 2.982 | 6.130 |

Every case finished on relaxed gear; no case needed trap and none was missed.

## Candidates

`tclsh study/chain/sweep.tcl` builds each variant with the project's own rules into study/chain/run (`make BUILD=... ISR_UP=... ISR_DOWN=...`, `ISR_RISO_L=...`), extracts it, and runs the chain and padcap benches at tt and ss with the kit's corner sections. The table is study/chain/results.txt of that run, which predates the primaries' metal in the netlists and the reshaped clamp; the slice's pad-capacitance study repeats it on the slice's netlist.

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

- The clamp sets the gate peak. At ss, 10,000 um of stand-in gives 5.58 V and 15,000 um 5.34 V, both over the limit, and 20,000 um 5.15 V, with vdd33 at 4.36 V. isr_clamp_rc_hv must therefore hold vdd33 at or under 4.36 V during the textbook pulse at ss. The stand-in's peak came in the pulse's first 0.2 ns, before its inverter had charged the gate, so the drawn clamp adds capacitors from vdd33 to the gate and reaches the rule with 12,000 um (doc/spec.md, section Supply clamps).
- The primaries set the reverse current. Two of each drive 0.46 to 0.48 A through the down diodes in breakdown. With three up, the down diodes conduct 0.16 to 0.17 mA in reverse at tt during the positive textbook zap against iovss. That is under the 1 mA row, but breakdown current rises steeply with voltage, and the metal drop below comes on top of it. Four up and three down leave the pad at 9.7 to 9.9 V and the largest reverse current at 6 nA (ss), so we keep them.
- The isolation resistor moves the gate by 0.08 to 0.18 V between 300 ohm and 1 kohm, and the pad capacitance by 50 fF. We keep 500 ohm, because 1 kohm with the receiver's input (about 110 fF plus the secondaries and wiring, near 190 fF) puts the input pole near 0.8 GHz, below what the 2 Gb/s goal needs.
- No candidate with a clean reverse margin meets 500 fF. Three up and two down come closest and still miss at ss (503 fF). The bound and the kit devices cannot both be met with the primaries this study allows, so pad_cap stays pending.

### On the drawn clamp with the path's metal

The same sweep with the library's rc-extracted isr_clamp_rc_hv in place of the stand-in (`tclsh study/chain/sweep.tcl --out study/chain/results_rc.txt '4 3 7.44 rc' ...`, 4.5 minutes and 18 CPU-minutes on eight cores beside the loop budget's sweep) runs each variant on netlists with the primaries' metal and hot wiring at ss. Its first row repeats the sign-off run's chain and padcap figures. The fifth up diode does not fit the drawn cell (ISR_UP runs from 2 to 4), so it is weighed in doc/spec.md, section Loop budget, and 5, 3 above is the stand-in study's.

| Up, down | rppd l (um) | Gate tt / ss (V) | Pad tt / ss (V) | Reverse tt / ss (mA) | Pad cap tt / ss (fF) |
|---|---|---|---|---|---|
| 4, 3 | 7.44 (500 ohm) | 4.55 / 5.23 | 11.06 / 11.93 | 0 / 0.011 | 632.5 / 639.8 |
| 4, 3 | 11.3 (750 ohm) | 4.50 / 5.15 | 11.07 / 11.93 | 0 / 0.013 | 613.3 / 618.3 |
| 4, 3 | 15.14 (1 kohm) | 4.48 / 5.12 | 11.07 / 11.94 | 0 / 0.014 | 595.5 / 599.6 |
| 4, 2 | 7.44 | 4.55 / 5.23 | 13.03 / 13.31 | 69 / 143 | 558.2 / 564.3 |
| 4, 2 | 15.14 | 4.48 / 5.12 | 13.03 / 13.32 | 70 / 144 | 521.2 / 524.1 |
| 3, 3 | 7.44 | 4.55 / 5.29 | 12.37 / 12.97 | 146 / 190 | 562.1 / 567.4 |

With the path's metal, two down diodes or three up put tens to hundreds of mA into breakdown, where the stand-in study showed microamperes, so four up and three down stay. A longer isolation resistor is the one lever left. At 1 kohm it takes 40 fF off the pad and 113 mV off the gate at ss, and leaves pad_cap at 600 fF. The receiver's rows behind 1 kohm are not run yet, and the input pole near 0.8 GHz found above still stands against the 2 Gb/s goal.

## Isolation resistor current

The largest voltage across the resistor is 6.77 V (ss, zap against vdd33, positive, textbook, in the run above), so about 13.5 mA, or 3.4 mA per um of its 4 um width. IMRPPD (SG13G2 Process Specification, section 2.8) is 1.2 mA per um, a DC lifetime limit. We report the ratio as a caveat and do not limit it.

## Not modelled

- Snapback, second breakdown and It2 are outside the PSP and diode models, and were not checked. Every chain report says so.
- The metal of the slice (the pad riser, the vdd33 track's via stack and the iovss crossing between the rows) is not in the chain; the review's estimate of the track's stack and the iovss return is 0.66 V hot at 6 A (finding PR-2), which the slice's loop budget takes up. The hv clamp is fed at one point at the middle of its edge, where the lane feeds it along the whole edge (finding PR-3).
- The lane's vdd33 track between the clamp slice and a signal slice is not in the chain.

## Checks of the benches

- Peak current into a short against the hand value of the series RLC (tests/pulse.test): 5.7953 A against 5.7950 A (textbook, V/R 6.0 A) and 2.5987 A against 2.5986 A (Figure 2.1, V/R 2.67 A). Measured against its peak, the 10 to 90% rise is 1.778 ns against 1.779 ns and 1.889 ns against 1.890 ns by hand. Measured against V/R it is 2.040 ns and 2.094 ns, within 10% of 2.2 L/R (1.98 ns and 2.05 ns), which the same file holds. These runs take the 50 ps print step as their largest step; the benches take 0.5 ns, which moved the chain's worst gate peak by 0.015 V on the rc-extracted clamp and cut a case from 292 s to 31 s.
- Pad capacitance of the four up and three down primaries alone against the sum of their junction capacitances from the kit's model cards at a pad bias of 1.2 V (tests/chain.test): 297.36 fF measured, 297.6 fF by hand.
- Relaxed gear against relaxed trap on the textbook positive zap against iovss with a 10,000 um stand-in clamp (tests/pulse.test): gate 4.978 V and 4.970 V, pad 10.497 V and 10.466 V.
- A deck whose source steps every picosecond stops at the step count (200,000 points) on both rungs and is reported as a miss (tests/pulse.test).

## Area

Against the lane's 43,200 um2, the chosen protection does not fit with the rest of the lane. Two isr_esd_dual take 22,000 um2 (51%) and two isr_esd_sec 3,915 um2 (9%). The drawn isr_clamp_rc_hv takes 24,102 um2 (56%) and two isr_clamp_rc_lv 12,357 um2 (29%), 144% of the lane together (62,375 um2) before the termination, receiver and bias. The lane's floor plan must be revisited before the lane is drawn, and we record this as finding OF-3 in the review table.
