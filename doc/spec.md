# isthmus-lanes specification

The lanes are protected high-speed input slices for IHP SG13G2. A slice takes one position in an sg13g2_io pad ring and abuts the kit's pad cells, corners and fillers. An LVDS lane is two signal slices (padp and padn) and one clamp slice, three positions of 80 x 180 um, so 240 x 180 um in all.

## Slice template

The rows below are read from the kit's sg13g2_io LEF (macro sg13g2_IOPadIn and site sg13g2_ioSite) by tools/slice_template.tcl, and the test suite compares them with the script's output, so a kit update that moves a band fails the tests.

| Item | Value |
|---|---|
| Width | 80.000 um |
| Height | 180.000 um |
| Site | sg13g2_ioSite, symmetry R90 |

Every ring band runs across the whole width. A slice has exactly these shapes at both side edges on every layer, and may leave a layer inside the slice only where the band stays continuous on the others.

| Net | Layer | x range | y range |
|---|---|---|---|
| pad | Metal2 | x 5.000 to 75.000 | y 0.000 to 3.000 |
| pad | Metal3 | x 5.000 to 75.000 | y 0.000 to 3.000 |
| pad | Metal4 | x 5.000 to 75.000 | y 0.000 to 3.000 |
| pad | Metal5 | x 5.000 to 75.000 | y 0.000 to 3.000 |
| pad | TopMetal1 | x 5.000 to 75.000 | y 0.000 to 3.000 |
| pad | TopMetal2 | x 5.000 to 75.000 | y 0.000 to 3.000 |
| iovss | Metal3 | x 0.000 to 80.000 | y 7.000 to 32.500 |
| iovss | Metal4 | x 0.000 to 80.000 | y 7.000 to 32.500 |
| iovss | Metal5 | x 0.000 to 80.000 | y 7.000 to 32.500 |
| iovss | TopMetal1 | x 0.000 to 80.000 | y 7.000 to 32.500 |
| iovss | TopMetal2 | x 0.000 to 80.000 | y 8.500 to 31.000 |
| iovss | Metal3 | x 0.000 to 80.000 | y 34.500 to 60.000 |
| iovss | Metal4 | x 0.000 to 80.000 | y 34.500 to 60.000 |
| iovss | Metal5 | x 0.000 to 80.000 | y 34.500 to 60.000 |
| iovss | TopMetal1 | x 0.000 to 80.000 | y 34.500 to 60.000 |
| iovss | TopMetal2 | x 0.000 to 80.000 | y 36.000 to 58.500 |
| iovdd | Metal3 | x 0.000 to 80.000 | y 66.000 to 91.500 |
| iovdd | Metal4 | x 0.000 to 80.000 | y 66.000 to 91.500 |
| iovdd | Metal5 | x 0.000 to 80.000 | y 66.000 to 91.500 |
| iovdd | TopMetal1 | x 0.000 to 80.000 | y 66.000 to 91.500 |
| iovdd | TopMetal2 | x 0.000 to 80.000 | y 67.500 to 90.000 |
| iovdd | Metal3 | x 0.000 to 80.000 | y 93.500 to 119.000 |
| iovdd | Metal4 | x 0.000 to 80.000 | y 93.500 to 119.000 |
| iovdd | Metal5 | x 0.000 to 80.000 | y 93.500 to 119.000 |
| iovdd | TopMetal1 | x 0.000 to 80.000 | y 93.500 to 119.000 |
| iovdd | TopMetal2 | x 0.000 to 80.000 | y 95.000 to 117.500 |
| iovss | Metal3 | x 0.000 to 80.000 | y 126.000 to 134.000 |
| iovss | Metal4 | x 0.000 to 80.000 | y 126.000 to 134.000 |
| iovss | Metal5 | x 0.000 to 80.000 | y 126.000 to 134.000 |
| iovss | TopMetal1 | x 0.000 to 80.000 | y 126.000 to 134.000 |
| iovss | TopMetal2 | x 0.000 to 80.000 | y 127.500 to 132.500 |
| vdd | Metal4 | x 0.000 to 80.000 | y 140.000 to 155.800 |
| vdd | Metal5 | x 0.000 to 80.000 | y 140.000 to 158.000 |
| vdd | TopMetal1 | x 0.000 to 80.000 | y 140.000 to 158.000 |
| vss | Metal3 | x 0.000 to 80.000 | y 140.000 to 158.000 |
| vdd | Metal3 | x 0.000 to 80.000 | y 160.000 to 178.000 |
| vss | Metal5 | x 0.000 to 80.000 | y 160.000 to 178.000 |
| vss | TopMetal1 | x 0.000 to 80.000 | y 160.000 to 178.000 |
| vss | Metal4 | x 0.000 to 80.000 | y 162.200 to 178.000 |

Further template items, not read from the LEF:

- Core pins sit on the inner edge (y = 180 um) on Metal2, centred on the platform's vertical Metal2 tracks (table below).
- The 3.3 V supply vdd33 runs on a TopMetal2 track of its own from y = 137.5 um to the inner edge at y = 180 um, across the whole lane. It stops 2.5 um inside the lane's two outer edges, so that it keeps the recommended TopMetal2 spacing of 5 um (TM2.bR) from whatever stands beside the lane, and 5 um from the iovss band's TopMetal2 below it. It is never a ring band.
- Metal5 and TopMetal1 are free of the bands at y = 60 to 66 um, 119 to 126 um and 134 to 140 um. The capacitors sit in the regions listed under Capacitor regions.

### Core pins and tracks

The Metal2 track grid is read from the ihp-sg13g2 platform's make_tracks.tcl in ORFS by tools/slice_template.tcl (`--table tracks`), and the tests compare the row with the script's output. A block that places the lane with its origin on this grid finds every core pin on a track.

| Layer | Pin centres | Edge |
|---|---|---|
| Metal2 | x = 0.000 + k * 0.420 um | y = 180.000 um |

### Capacitor regions

A cap_cmim needs Metal5 and TopMetal1. Where a region lies under a band, the band leaves those two layers there and stays continuous on Metal3, Metal4 and TopMetal2.

| Capacitor | Slice | Region | Band that gives way |
|---|---|---|---|
| isr_clamp_rc_hv trigger | clamp slice | x 2 to 78 um, y 66.0 to 91.5 um and 93.5 to 119.0 um | iovdd, on Metal5 and TopMetal1 |
| isr_term100 centre tap | both signal slices | x 2 to 78 um, y 119 to 126 um | none (free rows) |
| isr_clamp_rc_lv trigger | both signal slices | x 2 to 78 um, y 134 to 140 um | none (free rows) |

### Edge bars below Metal2

The kit's pad cells and fillers carry front-end bars across their side edges, which the LEF does not show. The rows below are read from sg13g2_Filler1000 in the kit's GDS by tools/edge_bars.py, and the tests compare them with the script's output. The overhang is how far a bar reaches past the cell's boundary. A slice continues each bar across its own edges as the fillers do, or keeps the layer's spacing rule from the bar and its overhang (for NWell, NW.b1 from a bar that ends 0.62 um outside the neighbour).

| Layer | y range | Overhang |
|---|---|---|
| Activ | y 6.000 to 33.000 | 0.000 um |
| Activ | y 34.000 to 61.000 | 0.000 um |
| Activ | y 148.350 to 148.650 | 0.000 um |
| Activ | y 166.850 to 167.150 | 0.000 um |
| Metal1 | y 6.000 to 33.000 | 0.000 um |
| Metal1 | y 34.000 to 61.000 | 0.000 um |
| Metal1 | y 65.000 to 89.560 | 0.000 um |
| Metal1 | y 90.560 to 114.620 | 0.000 um |
| Metal1 | y 115.620 to 140.170 | 0.000 um |
| Metal1 | y 148.420 to 148.580 | 0.000 um |
| Metal1 | y 156.920 to 157.080 | 0.000 um |
| Metal1 | y 166.920 to 167.080 | 0.000 um |
| pSD | y 64.820 to 89.740 | 0.180 um |
| pSD | y 90.380 to 114.800 | 0.180 um |
| pSD | y 115.440 to 140.350 | 0.180 um |
| pSD | y 156.670 to 157.330 | 0.180 um |
| NWell | y 5.380 to 61.620 | 0.620 um |
| NWell | y 147.730 to 149.270 | 0.620 um |
| NWell | y 166.230 to 167.770 | 0.620 um |

## Supplies and grounds

| Net | Voltage (tt) | Role |
|---|---|---|
| vdd33 | 3.3 V | receiver front end and both diode stages; guarded by the lane's own RC clamp |
| vdd | 1.2 V | receiver output stage |
| iovdd | 3.3 V | passes through; never used inside a slice |
| iovss | 0 V | the lane's ground, and the only net that taps the substrate |
| vss | 0 V | passes through untapped |

iovss and the core's vss are one node wherever they share a substrate. The demonstrator joins them in metal, so that block LVS does not report the substrate path as a short.

A supply rises from 0 V to its full value in no less than 10 us, the fastest power-up ramp we allow. On that ramp the clamps must not draw more than the locked rows clamp_hv_ramp and clamp_lv_ramp allow, so a clamp that triggers on power-up fails them.

## Human-body pulse

We recompute the figures of the human-body model before using them.

| Network | C | Series R | Series L | Charge voltage | Peak current into a short (V/R) | Time constant (RC) | Rise (2.2 L/R) |
|---|---|---|---|---|---|---|---|
| textbook | 150 pF | 667 ohm | 0.6 uH | 4000 V (0.6 uC / 150 pF) | 6.0 A | 100 ns | 1.98 ns |
| Figure 2.1 | 100 pF | 1.5 kohm | 1.4 uH | 4000 V | 2.67 A | 150 ns | 2.05 ns |

The charge of 0.6 uC on 150 pF gives Q/C = 4000 V. A discharge time constant of 100 ns on 150 pF needs 100 ns / 150 pF = 667 ohm in series. The network of Figure 2.1 of ESD in Silicon Integrated Circuits (2nd edition) is 100 pF and 1.5 kohm. Every pulse bench runs both networks, with 1 pF from the zap node to ground.

The pulse rises in 2 ns, 10 to 90%, set by the inductance in series with each network's resistor. A pulse is never started by an ideal switch, because the peak at its edge then follows the simulator's time step. The rise is that of the current into a short, measured against V/R. V/R is the final value of the L/R step, so the rise is 2.2 L/R, the table's last column, and our tests hold it within 10% of that value. Measured against its own peak the same current rises faster, because the capacitor discharges during the edge and the peak stays under V/R.

The clamp benches drive a transmission-line pulse instead, a 100 ns square pulse through 50 ohm with the same rise.

## Hot wiring

The extracted netlists carry every wiring resistor at its 25 C value, while the ss corner runs at 125 C. The chain, tlp, clamp and term benches therefore include a copy of their netlist in which every R element, our own pulse paths and Magic's rc extraction alike, is scaled to the run's temperature by R(T) = R(25 C) (1 + TC (T - 25 C)) (benches/lib/wiring.tcl). The kit gives TC from 3400 ppm/K (Metal1) through 3500 ppm/K (Metal2 to Metal5) and 3700 ppm/K (TopMetal1) to 3800 ppm/K (TopMetal2) (SG13G2 Process Specification, section 2.13). An extracted resistor does not say its layer, so every one takes 3800 ppm/K, a factor of 1.38 at 125 C, which is 2% high for Metal2 to Metal5. No coefficient is documented for vias, so vias are scaled with the metals'. Vias are at their target resistance (9 ohm per Via1 to Via4 cut, 20 ohm maximum, section 2.14), as in Magic's rules. Each bench prints the count of resistors and the factor it used, and tests/wiring.test holds one resistor to its hand value.

## Limits

| Item | Limit | Source |
|---|---|---|
| Gate-oxide voltage of a receiver input device during a pulse | at most 5.3 V | BVDSSNHV045 minimum, SG13G2 Process Specification, section 2.4 |
| The same, stretch goal | at most 3.3 V | DC VGS maximum, SG13G2 Process Specification, section 2.4 |
| Termination centre tap against iovss during a pulse | at most 15 V | BVMIM minimum, SG13G2 Process Specification, section 2.12 |
| Voltage between any two terminals of an sg13_lv device during a pulse | at most 2.0 V | BVDSSN013 minimum, SG13G2 Process Specification, section 2.1 |
| The same, stretch goal | at most 1.65 V | VGS maximum at 125 C, SG13G2 Process Specification, section 2.1 |
| Isolation resistor current per um of width | reported, not limited | IMRPPD, SG13G2 Process Specification, section 2.8; a DC lifetime limit, so only a caveat for a pulse |

The kit documents no pulsed gate-oxide limit. The lowest documented breakdown of the thick-oxide devices is taken as the ceiling during a pulse.

## Primary protection

isr_esd_dual holds the primary diodes of one pad: diodevdd_4kv from pad to vdd33 and diodevss_4kv from iovss to pad, both the kit's ESD devices from sg13g2_pr.gds. The generator takes the counts from ISR_UP (2 to 4, default 4) and ISR_DOWN (2 to 4, default 3), and refuses any other value. Four is as many as one row of the slice's width holds, so a fifth up diode needs room outside the cell.

From the slice's outer edge inwards the cell holds the iovss bus, the down row, the pad trunk, the up row and the vdd33 bus. The down diodes face iovss and the up diodes vdd33, so each diode's rail strap is short, and the trunk between the rows takes both rows' pad straps. The cell is 80.00 x 137.50 um with the default counts, and narrower when no row holds four diodes. It stands 3.5 um above the slice's pad pin, so it spans y 3.5 to 141.0 um of the slice.

The pad net is kept away from the rails, because its wiring capacitance adds to the pad capacitance. The trunk is Metal2 alone, 20 um high, and stays 1.6 um clear of both rows' rings. Each diode's PAD pin reaches it with a Metal2 strap that is 4.9 um wide beside the rail combs and 9 um wide past their ends, so no pad metal runs along a rail comb or over a rail bus. The rails' buses are Metal1 and Metal2 joined by Via1 over their whole area.

Each pin is the part of its bus that the slice's vias reach, because the resistance network of the cell's netlist starts at the pin:

| Pin | Layer | Where, in the cell | Fed by the slice from |
|---|---|---|---|
| pad | Metal2 | x 5.0 to 75.0, y 56.5 to 62.5 um, on the trunk | the pad riser's via stack in the free row at y 60 to 66 um of the slice |
| vdd33 | Metal2 | y 130.5 to 136.5 um, across the vdd33 bus | the vdd33 track's via stack in the free row at y 134 to 140 um |
| iovss | Metal2 | y 3.5 to 12.5 um, across the iovss bus | Via2 up into the iovss band at y 7 to 32.5 um |

The buses end 0.6 um inside the side edges, the wide-line space (M1.f, Mn.f) from a kit edge bar. Every front-end shape keeps 2.43 um from the side edges, which is NW.b1 (1.8 um) from the NWell bar that a kit neighbour pushes 0.62 um into the slice.

Each diode has a tap ring of its own, which carries the kit's marker and label:

- diodevss_4kv (n+ in the substrate) sits in an ntap1 ring on vdd33, an NWell isolator that collects the electrons it injects, around the device's own NWell guard.
- diodevdd_4kv (p+ in its NWell) sits in a ptap1 ring on iovss, a p+ isolator around the device's own p+ guard. An NWell ring is not possible here, because the kit's LVS deck takes a diodevdd_4kv inside an NWell hole for the isolated diode and extracts nothing.

The ntap1 rings of the down row touch and share one NWell, because the kit deck grows an nBuLay under each NWell ring, and two rings of one net closer than 1.5 um fail NBL.b. Four of them 1.5 um apart do not fit in the slice. The kit deck then merges the three ntap1 into one device on both sides of LVS. The rings of one row are joined in Metal1. The up row's rings reach iovss, and the down row's rings reach vdd33, through one Metal1 column each under the pad trunk into the rail of the first diode opposite. Those columns carry only the guards' current.

Between the two kinds of diode there are therefore two rings, an NWell isolator and a p+ isolator, as section 7.2.1 of the SG13G2 Layout Rules asks for devices tied to a pad. The kit's LVS deck shows the ntap1 rings as devices. It folds the ptap1 rings into the substrate, because the kit's diodes carry plain substrate ties on iovss, so a ptap1 ring of this cell extracts as a wire and the schematic holds no ptap1 instance for it.

### Pulse paths

Magic's resistance extraction cannot run around the kit's diodes: it writes the nets' resistor networks, but leaves every diode on its net's first node. tools/pulse_paths.py therefore adds the resistance of each port's net to the abstract-view netlist. It rasterises the net's own metal on a 0.25 um grid, joins neighbouring cells by the sheet resistance of Magic's extraction rules for the kit (typical variant: Metal1 110 mohm, Metal2 to Metal5 88 mohm per square, 9 ohm per Via1 to Via4 cut), and reduces the mesh exactly to the resistors between the pin and the terminals of the devices on the net. Each kit diode's terminal is one node over its own pin metal, whose resistance belongs to the device model, and a flattened resistor's terminal is its contacted head. tests/pulse_paths.test holds a 48 um Metal2 strip to its hand value (4.224 ohm) within 1%.

From build/abstract/isr_esd_dual.paths.txt, each diode's resistance from the pin with the other diodes open, at 25 C and with the wiring at 125 C (factor 1.38, section Hot wiring):

| Net | Diodes | 25 C | 125 C | All diodes of the net together, 25 C |
|---|---|---|---|---|
| pad | D1 to D4 (up) | 0.228 to 0.250 ohm | 0.315 to 0.345 ohm | 31.1 mohm |
| pad | D5 to D7 (down) | 0.187 to 0.190 ohm | 0.258 to 0.263 ohm | |
| vdd33 | D1 to D4 (up) | 0.082 to 0.090 ohm | 0.113 to 0.124 ohm | 23.3 mohm |
| iovss | D5 to D7 (down) | 0.030 ohm | 0.041 ohm | 10.9 mohm |

The up diodes' VSS and the down diodes' VDD are their tap rings' guards, which reach the rails through 4.1 to 4.2 ohm of Metal1 columns under the trunk and carry no pulse current. The pad straps dominate: at 6 A about 1.5 A flows in each up diode, so the pad rises about 0.35 V over the diode's own drop at 25 C and 0.5 V hot.

The chain bench on these netlists, with the rc-extracted isr_clamp_rc_hv fed at its edge and hot wiring at ss, from `signoff run signoff/isr.toml`:

| Corner | gate_peak_v (chain_gate_peak, 5.3 V) | pad_peak_v | reverse_ma (chain_reverse, 1 mA) |
|---|---|---|---|
| tt | 4.551 V | 11.065 V | 0 |
| ss | 5.234 V | 11.928 V | 0.0112 |

The worst case at both corners is the positive textbook zap against iovss. At ss the gate peaks in the pulse's first 0.2 ns, while the clamp's gate is still charging, and that peak changes from one extraction of the hv clamp to the next: a second library run of the same layout read 5.214 V (4.550 V at tt against 4.551 V). The reverse current flows in the down diode D6 while the pad stands at 11.93 V, past the 11.75 V from which the down diodes begin to break down. It is 11 uA, under the row but 1,900 times the 6 nA of the netlist without metal, and it grows steeply with the pad, so the slice's loop budget has little room (review finding PR-2).

### Loop budget

What the slice and the lane may add to the pulse loop is measured on the chain at ss (review finding BR-1). `benches/chain.tcl --series OHM` puts a resistor into vdd33 between the protection and the rc-extracted hv clamp, and study/budget/sweep.tcl steps it from 0 to 200 mohm over the two textbook zaps whose current returns through the clamp, on the netlist and header that `signoff sim signoff/isr.toml chain --corner ss` wrote (the sweep's table is study/budget/results.txt). The positive zap against iovss sets every figure of the drawn stage. The sweep's netlist is an extraction whose gate reads 5.234 V with no resistance, the higher of the two readings in section Primary protection.

| Series resistance | gate_peak_v | pad_peak_v | reverse_ma |
|---|---|---|---|
| 0 | 5.234 V | 11.928 V | 0.011 |
| 10 mohm | 5.253 V | 11.986 V | 0.040 |
| 20 mohm | 5.309 V | 12.043 V | 0.140 |
| 30 mohm | 5.366 V | 12.100 V | 0.472 |
| 40 mohm | 5.422 V | 12.153 V | 1.416 |
| 60 mohm | 5.533 V | 12.240 V | 6.713 |
| 100 mohm | 5.734 V | 12.365 V | 26.46 |
| 200 mohm | 6.171 V | 12.602 V | 84.95 |

The reverse current reaches 1 mA at 37 mohm, interpolated in its logarithm. The gate binds first. From 10 to 60 mohm it rises 5.6 V per ohm, the loop's current times the resistance, because the secondary stage and the receiver take vdd33 on the protection's side of the resistor, and it reaches 5.3 V at 18 mohm. The loop budget of the drawn stage at ss is therefore 18 mohm, hot, for everything that the slice and the lane put between the primaries and the hv clamp and back on iovss.

The same sweep weighs the ways out that review finding BR-1 names, each at ss with hot wiring (study/budget/results.txt).

| Variant | pad_peak_v at 0 ohm | Gate reaches 5.3 V at | Reverse current reaches 1 mA at | Budget |
|---|---|---|---|---|
| drawn: four up and three down, secondaries and receiver on the protection's vdd33 | 11.928 V | 18.3 mohm | 36.8 mohm | 18.3 mohm |
| quiet references: the same, secondaries and receiver on the clamp's vdd33 (review finding PR-1) | 11.928 V | over 200 mohm | 37.0 mohm | 37.0 mohm |
| five up diodes | 11.465 V | 23.3 mohm | 187 mohm | 23.3 mohm |
| five up diodes and quiet references | 11.465 V | over 200 mohm | 187 mohm | 187 mohm |
| hv clamp drawn with 300 fingers (15,000 um) | 11.502 V | 87.1 mohm | 116 mohm | 87.1 mohm |
| the same with quiet references | 11.502 V | over 200 mohm | 116 mohm | 116 mohm |

With quiet references the gate stays at 5.23 to 5.26 V up to 200 mohm, because the secondary stage then clamps it to the clamp's own voltage. The fifth up diode is a copy of the fourth with its straps, since four up diodes fill the 80 um width of isr_esd_dual. It lowers the positive zap's pad from 11.928 to 10.582 V, about the 6 A share that one more diode's 4.1 ohm takes off the stage. The negative zap against vdd33 then sets the pad (11.465 V, unchanged), and from 150 mohm also the reverse current, in the up diodes. The fifth diode costs 60 fF of pad capacitance in the protection study's sweep (707.7 against 647.7 fF at tt, study/chain/results.txt), on a pad_cap that is already over its bound. The wider hv clamp is the library's generator with 300 fingers in its one row (ISR_HV_FINGERS, 270.16 um wide, beyond the lane's 240 um), its trigger redrawn by the generator to about the same RC and its inverter unchanged, extracted with resistance by `signoff extract` (study/budget/clamp.toml). It lowers the pad by 0.43 V and the gate at no resistance from 5.234 to 5.157 V. The deck's stand-in clamp at 10,000 and 15,000 um put the gate over 5.3 V with no resistance at all (5.60 and 5.35 V), so a stand-in cannot weigh the clamp's width.

Before layout, the loop's pieces are estimated from the slice template and Magic's typical sheet and via resistances (section Pulse paths, with TopMetal1 at 18 and TopMetal2 at 11 mohm per square, 2.2 ohm per TopVia1 cut and 1.1 ohm per TopVia2 cut). Via arrays are counted at 4.3 cuts per um2 for Via2 to Via4, 1.42 for TopVia1 and 0.26 for TopVia2. Each piece is in series in the positive zap's loop.

| Piece | Geometry assumed | 25 C | 125 C |
|---|---|---|---|
| pad pin to the primaries' pad trunk | Metal2, 70 um wide and 4 um long, from the pin's top edge at y = 3 um | 5.0 mohm | 6.9 mohm |
| vdd33 from the primaries' bus to the TopMetal2 track | Via2, Via3 and Via4 in the free row, TopVia1 and TopVia2 in the window where the vdd band leaves Metal5 and TopMetal1 (below) | 21.0 mohm | 29.0 mohm |
| the track to the hv clamp | TopMetal2, 42.5 um deep, about 60 um on average from the landing to the clamp's feed along its 218 um edge | 15.5 mohm | 21.4 mohm |
| TopMetal2 down to the clamp's bus | TopVia2 and TopVia1 over a 200 x 5 um strip | 5.8 mohm | 8.0 mohm |
| iovss from the clamp to the ring's iovss band | Metal2 columns 200 um wide in all under the vdd and vss bands, 46 um from the inner edge to the band at y = 126 to 134 um, and Via2 into it over 200 x 8 um | 21.5 mohm | 29.7 mohm |
| Total | | 68.8 mohm | 94.9 mohm |

The estimate is about five times the drawn stage's budget and two and a half times the budget with quiet references alone. Of the variants swept, five up diodes with quiet references leave the most room (187 mohm, 2.0 times the estimate), and the wider clamp with quiet references comes next (116 mohm, 1.22 times), at 5,800 um2 more clamp (29,874 against 24,102 um2) in a body row that is already over-full. The wider clamp alone reaches 87 mohm, 0.92 times the estimate, so quiet references are needed either way. Neither of the other two fits as drawn today:

- A diodevdd_4kv is 17.8 x 37.05 um, so four fill the 80 um row of isr_esd_dual. A second row of up diodes takes about 45 um of depth, and isr_esd_dual (137.5 um deep, placed at y = 3.5 um) leaves about 7 um below the core-side bars at y = 147.73 um, before the double-ring strip.
- The 300-finger clamp is 270.16 um wide against the lane's 240 um, and its edge feed reaches the drain bus of one row only.

The slice's layout therefore decides between a fifth up diode outside the 80 um row and a clamp of two fed rows. Its pieces are then extracted from the layout and held to the budget of that choice.

### Via landing

No one layer is free of the bands from Metal2 to the vdd33 track, so the track's stack climbs in two places (review finding PR-2). The rule values are those of the kit's DRC deck (Metal3 to Metal5 spacing 0.6 um beside wide metal, Via2 to Via4 0.19 um at 0.29 um in arrays, TopVia1 0.42 um at 0.42 um with TopMetal1 enclosing by 0.42 um, TopMetal1 spacing 1.64 um, TopVia2 0.9 um at 1.06 um with 0.5 um enclosures by TopMetal1 and TopMetal2).

| Level | Where | Cuts per slice | 25 C |
|---|---|---|---|
| Via2, Via3, Via4 | the free row, Metal3 to Metal5 at y = 134.6 to 139.4 um (0.6 um from the iovss band below and the vss and vdd bands above), x = 2 to 78 um: 10 rows of 158 | 1,580 each | 5.7 mohm each |
| TopVia1 | Metal5 continues up into the window at y = 140 to 158 um, where the vdd band leaves Metal5 and TopMetal1 and stays on Metal4; TopMetal1 at y = 135.64 to 158.36 um: 26 rows of 89 | 2,300 | 1.0 mohm |
| TopVia2 | under the track from y = 138.0 to 157.86 um (0.5 um inside the track and the TopMetal1): 10 rows of 38 | 380 | 2.9 mohm |

The stack comes to 21.0 mohm at 25 C. The vdd band keeps Metal4 across the window, and the vss band keeps all its layers, so both stay continuous. TopMetal1 alone in the free row would span only y = 135.64 to 138.36 um and could not enclose a TopVia2 under a track that starts at y = 137.5 um, which is why TopVia1 and TopVia2 land in the window.

### Depth budget

The kit's pad cells and fillers run NWell bars across their side edges at y = 147.73 to 149.27 um and 166.23 to 167.77 um (section Edge bars below Metal2), and a slice continues them. The protection therefore ends below the first bar, with a double ring toward the core (review finding PR-5).

| y | Holds |
|---|---|
| 0 to 3 um | the pad pin |
| 3.5 to 141.0 um | isr_esd_dual as drawn (137.5 um) |
| 141.5 to 142.8 um | p+ isolator ring (ptap1 on iovss, 1.3 um) |
| 143.1 to 145.9 um | NWell isolator ring (ntap1 on vdd33, 1.3 um, in NWell 0.31 um around it) |
| 145.9 to 147.73 um | NWell spacing to the kit's bar at another potential (NW.b1, 1.8 um) |
| 147.73 to 180 um | the kit's core-side bars and the core pins on Metal2, nothing else of ours below Metal3 |

isr_esd_dual as drawn leaves about 0.5 um to spare. isr_esd_sec (36.49 x 53.65 um) does not fit, so it moves to the lane (the middle position or the body row beside the receiver's inputs), and the slice's inner pin is the protected pad node. A second row of up diodes does not fit either (section Loop budget).

The extracted pad capacitance is the sum of every capacitor on pad in the abstract-view netlist. It includes the kit diodes' own metal, 21.3 fF in each diodevdd_4kv and 16.7 fF in each diodevss_4kv, which no wiring change removes. The table is from builds of each count with `make BUILD=... ISR_UP=... ISR_DOWN=...`.

| ISR_UP, ISR_DOWN | Pad capacitance | Kit diodes' metal | Our wiring | Wiring per diode |
|---|---|---|---|---|
| 4, 3 (default) | 212.1 fF | 135.3 fF | 76.8 fF | 11.0 fF |
| 3, 2 | 151.8 fF | 97.3 fF | 54.5 fF | 10.9 fF |
| 3, 3 | 179.8 fF | 114.0 fF | 65.8 fF | 11.0 fF |
| 4, 2 | 186.1 fF | 118.6 fF | 67.5 fF | 11.2 fF |
| 4, 4 | 239.6 fF | 152.0 fF | 87.6 fF | 11.0 fF |

## Secondary protection

isr_esd_sec is the secondary stage of one pad, behind isr_esd_dual: an rppd isolation resistor from pad to gate, then diodevdd_2kv from gate to vdd33 and diodevss_2kv from iovss to gate, the kit's ESD devices from sg13g2_pr.gds, one of each.

| Pin | Layer | Role |
|---|---|---|
| pad | Metal2 | bus along the bottom edge, to the trunk of isr_esd_dual, never to the slice's pad pin ahead of it |
| gate | Metal2 | 1 um bus above the pad bus, under the diodes, to the receiver's input |
| vdd33 | Metal2 | bus along the top edge |
| iovss | Metal1 | bus under the vdd33 bus |

The rings are those of isr_esd_dual: diodevss_2kv in an ntap1 ring on vdd33 and diodevdd_2kv in a ptap1 ring on iovss (finding OF-1 of doc/design_review.rst). The resistor is drawn by the kit's Magic generator with bar 0 and keeps the generator's p+ guard ring, tied to iovss. Magic writes it without EXTBlock, which tools/ext_block.py adds after Magic, as the kit's LVS deck needs.

The netlist carries each net's resistance from tools/pulse_paths.py as isr_esd_dual's does (section Pulse paths). From build/abstract/isr_esd_sec.paths.txt at 25 C, the pad pin is 1.06 ohm from the resistor's pad end, the gate pin 1.52 ohm from its gate end and 0.24 ohm from each diode, and vdd33 and iovss 0.03 to 0.41 ohm from the diodes. Against the 500 ohm resistor these add nothing that a pulse figure shows.

The resistor is w 4.0 um by l 7.44 um (ISR_RISO_W and ISR_RISO_L set other sizes), 499.7 ohm in the kit's typical rppd model with its contacts (451.4 ohm at res_bcs, 547.9 ohm at res_wcs; ngspice at 27 C). By hand, the model's 260 ohm per square over 1.86 squares (the width taken as w + 6 nm) and 8.75 ohm per contacted end give 500.4 ohm.

## Supply clamps

isr_clamp_rc_hv holds vdd33 and isr_clamp_rc_lv holds vdd during a pulse. Both are RC-triggered clamps from one generator (magic/isr_clamp_rc.tcl, ISR_VARIANT hv or lv). An rhigh from the supply charges a cap_cmim, and while that RC node is still low an inverter drives the clamp FET's gate to the supply. The RC time is about 1 us, so the clamp holds through the human-body pulse (about 600 ns) and stays off on the slowest power-up ramp we allow.

| Part | isr_clamp_rc_hv | isr_clamp_rc_lv |
|---|---|---|
| Clamp FET | sg13_hv_nmos, 12,000 um, l 0.45 um, 240 fingers of 50 um in one row of six segments of 40 | sg13_lv_nmos, 4,500 um, l 0.13 um, 180 fingers of 25 um in 2 rows, each in segments of 46 and 44 |
| Inverter | sg13_hv_pmos 1,008 um (28 x 36 um), sg13_hv_nmos 288 um (8 x 36 um), l 0.45 um | sg13_lv_pmos 900 um (36 x 25 um), sg13_lv_nmos 250 um (10 x 25 um), l 0.13 um |
| Trigger | rhigh w 0.5 um, l 61.53 um; cap_cmim 209.93 x 18.7 um (5.98 pF) | rhigh w 0.5 um, l 46.47 um; cap_cmim 51.83 x 101.02 um (7.91 pF) |
| Supply to gate | two cap_cmim of 209.93 x 26.79 um (17.05 pF together) | none |
| Gate to iovss | rhigh w 0.5 um, l 7.4 um (about 20 kohm) | none |
| Substrate ties | one ptap1 ring on iovss around every NMOS and the rhighs, a tie column between neighbouring segments and one left of the inverter's NMOS, one ntap1 ring on vdd33 around the PMOS | the same on vdd |

The hv clamp carries the capacitors from vdd33 to its gate because the chain's gate peak at ss came at the pulse's first 0.2 ns, before the inverter had charged the gate. With them the peak moves to the current maximum at about 3 ns. They also couple the gate up on a slow power-up ramp while the inverter is still below its threshold, which drew 19 mA on the 10 us ramp at ss in our schematic-level run, so the 20 kohm pull-down holds the gate there. The pull-down draws nothing once the gate is low and does not slow the pulse's edge, which reaches the gate through the capacitors.

The lv clamp's width is set by two rows against each other. Two instances in parallel must stay under 2.0 V at 6 A at ss, and must leak under 50 uA at 125 C at tt and ss. At the fast corner and 125 C the pair fails that bound. In the kit's model the leakage per um of sg13_lv_nmos rises with the gate length (5.1, 8.2 and 14.2 nA per um at 0.13, 0.15 and 0.18 um, tt, 125 C, 1.32 V), so a longer gate does not buy width, and 4,500 um at 0.13 um per instance is close to the leakage row.

isr_clamp_rc_hv is shaped for the lane's body row: 217.96 x 110.58 um, with its bottom edge against the ring row, where the lane's vdd33 track and its iovss return arrive. It is fed from that edge, and its pins sit at the edge's middle. isr_clamp_rc_lv keeps its pins at the middle of its rows until the lane's floor plan places it.

| Pin | isr_clamp_rc_hv | isr_clamp_rc_lv |
|---|---|---|
| vdd33 (hv) or vdd (lv) | TopMetal2, 4 x 2 um at the middle of the bottom edge, on a TopMetal2 plate that runs from the edge up over the lower MIMs | Metal4, 4 x 4 um at the middle of the rows, on the supply plane |
| iovss | Metal2, 4 x 2 um at the middle of the bottom edge, on a Metal2 sheet that joins the edge to the source bus | Metal3, 4 x 4 um at the middle of the rows, on the iovss plane |

### Layout

The clamp rows share their buses: source bus, a row with its gates up, drain bus, a row with its gates down, and so on. Each finger's source and drain strip is Metal1 and Metal2 together, 0.5 um wide (hv) or 0.30 and 0.28 um (lv), with one column of Via1 along its length. Source strips run to the source bus past the row's foot, drain strips cross the Metal1 gate bus on Metal2 to the drain bus. The buses are Metal1 and Metal2, 3 um high. Every source bus joins the iovss plane through Via2 along its whole length, every drain bus the supply plane through Via2 and Via3 islands of 3 um every 5 um, where the iovss plane gives way. A gate riser on the left joins every row's gate bus to the inverter's output. The MIMs stand over the rows on Metal5 and TopMetal1, over most of the cell rather than in the regions reserved in section Capacitor regions, which the lane's floor plan takes up again. Their top plates come down in the left column, the trigger's to iovss and the coupling capacitors' to the gate riser, and the trigger's bottom plate comes down beside the rhigh in the right column. The planes carry 1 um openings on a grid of about 12 by 18 um, because Slt.c allows no metal wider than 30 um without a slit.

The kit's latch-up rule LU.b holds every part of the N+Activ outside NWell within 20 um of a substrate tie, and the ring alone leaves the middle of a long row farther. Each row is therefore split into segments of at most 34 um (six of 40 fingers in the hv clamp, 46 and 44 in each lv row) with a tie column between neighbours, 0.3 um of p+ Activ at 0.3 um from the rows, with a Metal1 strip of its own to the source bus. The strip stays 0.3 um wide and apart from the source strips beside it, because joined to them it would be a wide line, which M1.e keeps 0.22 um from the drain strips. A column of the same kind stands left of the inverter's NMOS. The columns add 6.0 um to the hv clamp's width and 1.2 um to the lv clamp's. `make latchup` finds every part of the N+Activ within 18.5 um of a tie in the hv clamp and within 13.5 um in the lv clamp. The kit's deck flags a shape only when none of it is within 20 um, so it passed both clamps without the columns.

In the hv clamp the supply comes down from its TopMetal2 plate through a gap that the MIMs leave over the drain bus, through a TopMetal1 and a Metal5 island onto the Metal4 plane right over the drain bus's islands. The plate carries 3 um openings, because Slt.c allows no metal wider than 30 um without a slit and Slt.e1 no slit over a MIM. Every source strip also joins the Metal3 plane through Via2 along its length, so that iovss spreads from the edge over the plane and not along the source bus alone. In the lv clamp each drain bus's Metal2 and its islands also cover both gate buses, where only the drain strips cross, and every source strip joins the iovss plane through single Via2 cuts 0.48 um apart, clear of the slots.

The pins are where Magic's resistance network starts, and signoff extracts both cells with resistance. A pin at one point stands for a feed along the whole edge, which the lane gives the hv clamp through many via landings. Each long via region is therefore drawn in pieces of about 10 um, or as single cuts, because Magic's extraction joins one via region to its metals at a single point. With one region along a whole bus the hv clamp read 4.93 V at 6 A at ss, and 4.43 V with the pieces.

### Drop at 6 A

By hand, from the sheet and via resistances in Magic's extraction rules for the kit (Metal1 110, Metal2 to Metal4 88 mohm per square, 9 ohm per Via1 to Via4 cut, 17 ohm per diffusion contact), with the current shared evenly by the fingers:

| Piece | hv | lv (one instance, 3 A) |
|---|---|---|
| Source and drain strips, 0.5 to 0.75 of I R along a finger | 50 mA through 4.9 ohm, 0.12 to 0.18 V | 33 mA through 4.2 ohm, 0.07 to 0.10 V |
| Diffusion contacts and Via1 along a strip | about 10 mV | about 10 mV |
| Via2 and Via3 islands of the drain bus (36 cuts of each in each of 40 islands hv, 60 in each of 9 lv) | 0.08 V (6 A) | 0.10 V (3 A) |
| Via2 of a source bus and along the source strips | under 0.02 V | under 0.02 V |
| Supply and iovss planes from the pins | about 0.1 V | about 0.05 V |
| Sum | about 0.4 V | about 0.27 V |

Magic writes a via region of 1.42 um or more across with its cuts 0.29 um apart (V2.b1, V3.b1), so an island of 3 x 3 um holds 6 x 6 cuts of each via, not the 64 we first counted, and its Via2 and Via3 come to 0.50 ohm. The lv clamp's extraction at first showed that step, 0.167 V across one island at 3/9 A in a DC run at 3 A, spread over several parallel resistors of 1.2 to 1.5 ohm between a plane node and the bus. The extraction was right and our count was wrong. Taller islands (2.8 x 4.6 um, 60 cuts, 0.30 ohm) fix the count but move the lv pair's figure at 6 A by only 2 mV, because the FET is in saturation and a drop on the drain side costs little. A drop on iovss costs more, because it also takes gate drive: with every wiring resistor of one net at a time scaled by 1.38, vdd added 18 mV and iovss 109 mV at ss. The Via2 cuts along the source strips cut the lv pair's iovss drop at 3 A per instance from 0.26 to 0.11 V, and its figure at 6 A at ss from 1.96 to 1.78 V (2.09 to 1.84 V with hot wiring), with no change to the FET.

### Clamp figures

From `signoff run signoff/isr.toml` on the rc-extracted cells, with the wiring scaled to 125 C at ss (section Hot wiring):

| Figure | tt | ss | Limit |
|---|---|---|---|
| hv clamp at 6 A (tlp_hv_6a) | 3.59 V | 4.35 V | 5.3 V |
| lv pair at 6 A (tlp_lv_6a) | 1.49 V | 1.82 V | 2.0 V |
| hv leakage at 3.6 V (clamp_hv_leak) | 0.0009 uA | 0.093 uA | 10 uA |
| lv pair leakage at 1.32 V (clamp_lv_leak) | 0.90 uA | 6.97 uA | 20 uA |
| The same at 125 C (clamp_lv_leak_hot) | 46.8 uA | 6.97 uA | 50 uA |
| hv peak current on a 10 us ramp to 3.6 V (clamp_hv_ramp) | 0.029 mA | 0.12 mA | 10 mA |
| lv pair peak current on a 10 us ramp to 1.32 V (clamp_lv_ramp) | 0.012 mA | 0.023 mA | 10 mA |

Before the hv clamp was reshaped and fed at its edge, and before the lv clamp's source cuts, the same rows read 3.78 and 4.36 V (hv) and 1.68 and 1.96 V (lv) with cold wiring. With hot wiring the old lv pair read 2.09 V at ss, over its row. The hv clamp meets the chain's gate row at ss with 66 to 86 mV to spare (section Primary protection), and the lv pair meets tlp_lv_6a with 0.18 V. clamp_lv_leak_hot still has only 3.2 uA of margin, which some of the lv pair's new margin could buy back with a narrower FET. A faster ramp than 10 us triggers both clamps, which then draw amperes until the RC node catches up; the supply must not rise faster.

## Termination

isr_term100 is the split LVDS termination of one lane: an rppd leg of about 50 ohm from padp to ct and another from padn to ct, and a capacitor from ct to iovss. Between the pads the legs give the 100 ohm of the locked row term_rdiff (85 to 115 ohm). The capacitor holds ct at iovss for the common mode, so that common-mode noise on the pair sees about 25 ohm to ground instead of an open centre.

| Pin | Layer | Role |
|---|---|---|
| padp | Metal3 | bar under the padp leg, along the bottom edge |
| padn | Metal3 | bar under the padn leg, along the bottom edge |
| ct | Metal2 | bus across the legs' upper ends, under the capacitors |
| iovss | Metal1 | column between the legs, which joins their guard rings and the capacitors' top plates |

### Legs

Each leg is an rppd of w 20 um and l 3.46 um from the kit's Magic generator, with bar 0 and the generator's p+ guard ring tied to iovss. By hand, the kit's typical model gives 260 ohm per square over 3.46 / 20.006 squares (the width taken as w + 6 nm) and 35 ohm um of contact resistance at each end, so 44.97 + 2 x 1.75 = 48.47 ohm per leg and 96.93 ohm between the pads. The width is set by current. The LVDS driver's 3.5 mA is 0.18 mA per um, well under IMRPPD (1.2 mA per um, SG13G2 Process Specification, section 2.8). A pulse between padp and padn crosses both legs, and 10 V across them drives 100 mA, about 5 mA per um, which is the same caveat as for the isolation resistor because IMRPPD is a DC limit.

Each upper end joins the ct bus in Metal2 as wide as its contact strip. Each lower end comes down in Metal2 and joins its pad bar through one Via2 array of 246 cuts. The generator's own Via1 strip at each end has 48 cuts.

### Capacitor

The centre tap carries two cap_cmim of 70 x 70 um side by side, 4,900 um2 each, under the 5,625 um2 of MIM.g. The kit's model gives 1.5 fF per um2 and 40 aF per um of perimeter, so 7.36 pF each and 14.72 pF together. At 1 GHz, the fundamental of a 2 Gb/s pattern, that is 1 / (2 pi f C) = 10.8 ohm, about a fifth of one leg, so ct stays a common-mode ground across the band that matters. One capacitor alone would give 21.6 ohm, nearly half a leg, and a third would add 4,900 um2 for 3.6 ohm less. The bottom plates (Metal5) are ct, reached by a via stack from the ct bus under a Metal5 skirt below each MIM. The top plates meet on a TopMetal1 tab over the gap between the capacitors, which comes down through 18 TopVia1 cuts and an island of every metal into the iovss column.

The capacitor regions reserved in section Capacitor regions hold far less. The rows at y 119 to 126 um in both signal slices give about 2 x 76 x 7 um = 1,064 um2, or 1.6 pF, which is 100 ohm at 1 GHz, twice a leg. The termination is therefore drawn as a block of its own size, and its place joins the lane's floor plan change (review finding OF-3).

### Termination figures

The term bench (benches/term.tcl) drives the cell from ngspice: rdiff_ohm at DC with 0.1 V between the pads, rdiff_1ghz_ohm with the pads in antiphase at 1 GHz, cm_impedance_1ghz_ohm with both pads driven together against iovss at 1 GHz, and ct_cap_pf from ct driven at 1 MHz. Only rdiff_ohm has a limit. The DC and differential decks hold 1 Mohm across the pads, so that an open leg still reads as a figure (1 Mohm), which lowers 100 ohm by 0.01%.

From `signoff sim signoff/isr.toml term` on the rc-extracted cell, and by hand from the schematic sizes:

| Figure | tt | ss | Hand, tt | Limit |
|---|---|---|---|---|
| rdiff_ohm (term_rdiff) | 100.31 ohm | 110.78 ohm | 96.93 ohm | 85 to 115 ohm |
| rdiff_1ghz_ohm | 100.31 ohm | 110.78 ohm | | none |
| ct_cap_pf | 14.87 pF | 16.35 pF | 14.72 pF | none |
| cm_impedance_1ghz_ohm | 28.69 ohm | 30.82 ohm | | none |

The schematic netlist gives 96.88 ohm (tt) and 107.26 ohm (ss) in the same bench. The extraction adds about 1 ohm of Via2 and pad bar on each pad and 1.7 ohm of ct bus between the legs' upper ends, and the kit's model takes its contact part down when it is told the netlist is extracted. The ss corner is res_wcs (286 ohm per square) at 125 C. The kit's res_bcs (234 ohm per square) is no sign-off corner. By hand, with the same 4.3 ohm of wiring, it would give about 91 ohm at 25 C, so the row holds on both sides, with 4.2 ohm to spare at ss and about 6 ohm at res_bcs.

The cell is extracted with resistance (parasitics = "rc"), which Magic handled cleanly here: lvs and pex pass, and the legs extract as the kit's rppd. The fault term_leg_open drops the Via2 array under the padp leg in the generator. In `signoff run signoff/isr.toml` both of its entries were caught: lvs found port padp lacking one rppd end, and the bench read 1 Mohm at both corners, so term_rdiff failed. The same run met term_rdiff with 110.78 ohm at ss.

## Bias

isr_bias gives the receiver its bias current. It is a beta multiplier on vdd33 built from sg13_hv devices and one rppd, and it sources its current out of ibias into the receiver, whose NMOS diode holds the pin near 1 V and mirrors the current into its NMOS and PMOS tails.

| Pin | Layer | Role |
|---|---|---|
| ibias | Metal4 | sources the bias current into the receiver's NMOS diode |
| vdd33 | Metal4 | the lane's 3.3 V supply |
| iovss | Metal4 | the lane's ground, which taps the substrate |

| Part | Devices |
|---|---|
| Loop NMOS | M1 sg13_hv_nmos 4 um (2 x 2 um), l 1 um, diode; M2 16 um (8 x 2 um), l 1 um, four times M1 |
| Resistor | rppd w 1 um, l 25.5 um, in the source of M2 |
| Mirror and output | M3, M4 and M5 sg13_hv_pmos 8 um (2 x 4 um), l 2 um; M5 drives ibias |
| Start-up | M6 sg13_hv_pmos 1 um (2 x 0.5 um), l 20 um, gate on iovss; M7 and M8 sg13_hv_nmos 4 um (2 x 2 um), l 1 um |
| Tap rings | one ptap1 ring on iovss around every NMOS and the rppd, one ntap1 ring on vdd33 around the PMOS |

The current is 20 uA at tt and 3.3 V, and it must stay within 30% of that (14 to 26 uA) at both corners and over vdd33 from 3.0 to 3.6 V, because the receiver's tails and so its gain follow it. The bench holds ibias at 1.0 V with a voltage source, which stands for the receiver's diode.

A beta multiplier also holds still with no current at all. The start-up must bring it to its running point on every power-up, so the current reaches 90% of its final value before the vdd33 ramp ends, on a 1 ms ramp and on a 10 us ramp, the fastest the specification allows. While n1 sits at iovss, M6 holds the node s high and M8 pulls the PMOS gates down, which pushes current into M1. Once the loop runs, M7 holds s low and M8 is off. M6 then draws about 4.6 uA from vdd33 at tt in our schematic-level run.

From `signoff sim signoff/isr.toml bias` on the extracted netlist:

| Figure | tt | ss | Limit |
|---|---|---|---|
| ibias at the corner's vdd33 (bias_current) | 20.87 uA | 23.83 uA | 14 to 26 uA |
| Least over 3.0 to 3.6 V (bias_supply_low) | 20.35 uA | 23.83 uA | at least 14 uA |
| Most over 3.0 to 3.6 V (bias_supply_high) | 21.37 uA | 24.81 uA | at most 26 uA |
| 90% of the final current on a 1 ms ramp (bias_start) | 668 us | 646 us | at most 1000 us |
| The same on a 10 us ramp (bias_start_fast) | 6.64 us | 6.44 us | at most 10 us |
| 90% of the final current after release of the held zero-current state (bias_start_held) | 1.08 ns | 1.93 ns | at most 10 us |

Both ramps start from 0 V with every node at 0. From that state the loop starts even without M8, because the PMOS gates start low, so the ramps do not show whether the start-up works. The held start does. With vdd33 already steady at the corner's value, switches hold n1 at iovss and n2 at vdd33 for 1 us, which is the loop's zero-current state, and then open within 1 ns. The bench copies the cell with n1 and n2 as two more ports to reach them, and starts the run from its operating point with the switches closed. The switches have 10 ohm on and 1e15 ohm off.

Without M8 the held loop never starts. The planted fault bias_startup_removed reads 20 us, the run's length after release, at both corners on the extracted netlist (its current stays at 0.07 pA at tt on the schematic), and fails bias_start_held. The held start and the fault's figure come from `signoff run signoff/isr.toml`.

## Receiver

isr_rx_lvds takes the TIA/EIA-644 input range, so that a driver whose ground sits apart from ours across a board still reaches it.

| Input | Range |
|---|---|
| Differential | 100 mV or more |
| Each input | 0 to 2.4 V |
| Common mode at 100 mV differential | 0.05 to 2.35 V |

The input stage is rail-to-rail on vdd33. An sg13_hv NMOS pair works from about 1 V of common mode up, and an sg13_hv PMOS pair from 0 V to about 1.7 V, so at least one of them carries the signal over the whole range. The NMOS pair folds through PMOS cascodes and the PMOS pair through NMOS cascodes, and both drive the same pair of rppd load resistors. The PMOS pair has its bulks on its tail and stands in an NWell of its own, which keeps its threshold down at the low end. A common-mode loop holds the centre of the load resistors at the voltage of the receiver's ibias diode (about 1 V) by setting the current of the NMOS sinks under the cascodes. The load nodes drive a second sg13_hv PMOS pair, whose tail current is steered into two sg13_lv NMOS diodes on iovss. sg13_lv mirrors compare the two diode currents at a node on vdd, and two sg13_lv inverters buffer it to out. The sg13_lv gates therefore see only the voltage of an NMOS diode, never a node of the 3.3 V stages.

The gain of the input stage is not constant over the common mode, because only one pair works at each end of the range. The PMOS pair carries twice the tail current of the NMOS pair, since the low end was the slowest case at ss. The delay therefore depends on the common mode (table below).

| Pin | Direction | Layer | Role |
|---|---|---|---|
| inp, inn | input | Metal4, left edge | the gates of both input pairs, from isr_esd_sec's gate |
| out | output | Metal4, right edge | 1.2 V CMOS, follows inp while inp and inn differ |
| ibias | inout | Metal4, left edge | takes the current of isr_bias into an sg13_hv NMOS diode |
| vdd33 | inout, power | Metal4, left edge | the 3.3 V stages |
| vdd | inout, power | Metal4, right edge | the sg13_lv comparator and output buffer |
| iovss | inout, ground | Metal4, left edge | the ground, which taps the substrate |

| Part | Devices (sg13_hv unless stated, l 0.45 um in the signal path, 1 um in the mirrors) |
|---|---|
| Input pairs | MN1, MN2 NMOS 20 um (4 x 5 um), tail MTN 40 um (200 uA); MP1, MP2 PMOS 64 um (8 x 8 um), tail MTP 160 um (400 uA) |
| Folding | PMOS sources MS1, MS2 80 um (200 uA), cascodes MC1, MC2 10 um; NMOS sinks MK1, MK2 80 um, cascodes MC3, MC4 5 um |
| Load | RL1, RL2 rppd w 1 um, l 15 um |
| Common-mode loop | MF0 PMOS tail 16 um, MF1, MF2 PMOS 8 um (sensing the load centre against ibias), MF3 NMOS diode 4 um to the sinks |
| Bias | MB1 NMOS diode on ibias, mirrors MB2, MB7 and MB3, cascode bias diodes MB4 (NMOS 1 um, l 2 um) and MB6 (PMOS 1 um, l 2 um) |
| Second stage | M21, M22 PMOS 16 um, tail MT2 80 um (200 uA) |
| Comparator | ML1, ML2 sg13_lv_nmos diodes 2 um; MM1, MM2 sg13_lv_nmos 4 um; MP3, MP4 sg13_lv_pmos 8 um; l 0.13 um |
| Output | two inverters, each sg13_lv_nmos 2 um and sg13_lv_pmos 4 um, l 0.13 um |
| Tap rings | one ptap1 ring on iovss around the cell, every NMOS and both rppd; ntap1 rings on vdd33 (the PMOS of the 3.3 V stages), on the PMOS pair's tail, and on vdd (the sg13_lv PMOS) |

Every device is drawn by the clamps' row generator and routed through one channel of Metal4 tracks between a row of devices under it and a row over it. Risers from the upper row come down on Metal3 and those from the lower row go up on Metal5, so the two never meet. The cell uses Metal1 to Metal5 and no TopMetal.

The receiver is judged with its bias cell and a core load of 20 fF on out. The rx bench drives inp and inn in antiphase, each through 50 ohm, with linear edges of 150 ps. It reads PRBS-7 from tests/cases/prbs7_good.txt at 1.0, 1.5, 2.0 and 2.5 Gb/s and samples out at the centre of each bit, one measured delay after it. A rate counts when the sampled bits equal the sent ones and the checker of section Demonstrator and checker ends locked with no error, and the figure is the highest rate of the list that passes with every rate below it. The first four bits are dropped while the receiver settles.

The input offset must stay under 25 mV in every mismatch sample, a quarter of the smallest differential input, so that a 100 mV input still leaves 75 mV to resolve. It is the differential input at which out crosses vdd/2 in a DC sweep at 1.2 V common mode, over 30 samples of the kit's mismatch models at tt.

From `signoff run signoff/isr.toml` on the extracted netlist, with isr_bias:

| Figure | tt | ss | Limit |
|---|---|---|---|
| Highest PRBS-7 rate at 350 mV, 1.2 V common mode (rx_max_rate) | 2.0 Gb/s | 2.0 Gb/s | at least 1.0 Gb/s |
| The same at 100 mV, 0.05 V common mode (rx_vic_low) | 2.0 Gb/s | 1.5 Gb/s | at least 1.0 Gb/s |
| The same at 100 mV, 2.35 V common mode (rx_vic_high) | 2.0 Gb/s | 1.5 Gb/s | at least 1.0 Gb/s |
| Input offset, largest of 30 mismatch samples (rx_offset) | 8.85 mV | | at most 25 mV |
| Delay, 350 mV at 1.2 V | 544 ps | 657 ps | |
| Delay, 100 mV at 0.05 V | 637 ps | 788 ps | |
| Delay, 100 mV at 2.35 V | 640 ps | 898 ps | |
| Output swing | 1.20 V | 1.08 V | |
| Current from vdd33 | 1.22 mA | 1.35 mA | |
| Current from vdd | 0.38 mA | 0.36 mA | |
| Input capacitance per pin at 1 GHz, inp high | 125.4 fF | 122.9 fF | |
| The same with inp and inn equal | 130.5 fF | 124.8 fF | |

2.0 Gb/s is the top of the bench's list, so at tt the rates are bounds, not the receiver's limit. The delay is taken from the input's crossing to out crossing vdd/2 on a slow square wave, the mean of the rising and falling edge. The currents are the receiver's own, without isr_bias's. With inp high the NMOS pair's tail follows inp, which hides part of its gate capacitance, so the pin capacitance is given at both points. The offset samples spread from 0.13 to 8.85 mV, or -3.36 to +8.85 mV with their sign (sigma 3.42 mV).

### Liberty and Verilog

The receiver's Liberty (lib/isr_tt.lib, lib/isr_ss.lib and lib/isr_ff.lib) is written by our characteriser, char/char.tcl. It simulates in ngspice the netlist that `signoff extract` writes for isr_rx_lvds, with the extracted isr_bias on ibias, as signoff's own liberty and arcs checks do. inp and inn switch together in antiphase, between 1.025 and 1.375 V (350 mV about 1.2 V), each edge a straight ramp on both pins. The tables hold that condition only. The delays at 100 mV and at the ends of the common-mode range are in the table of figures above.

| Corner | Process | vdd | vdd33 | Temperature | Judged by |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 3.3 V | 25 C | `signoff run signoff/isr.toml` |
| ss | ss, res and cap wcs | 1.08 V | 3.0 V | 125 C | `signoff run signoff/isr.toml` |
| ff | ff, res and cap bcs | 1.32 V | 3.6 V | -40 C | `signoff run signoff/isr_ff.toml` |

| Table index | Values |
|---|---|
| input_net_transition (20 to 80% of the differential edge) | 0.05, 0.1, 0.2, 0.5, 1.0 ns |
| total_output_net_capacitance | 0.005, 0.01, 0.02, 0.05, 0.1 pF |

Delays are taken from the inputs' crossing to out at half of vdd, and transitions from 20 to 80% of vdd. Each edge runs from the operating point of the state before it, for 10 ns, because the common-mode loop takes nanoseconds to settle and the delay of a slow edge follows the offset that it leaves. A first version that ran both edges in one run, 5 ns apart, read the falling delay at 0.5 ns slew 28 ps short of signoff's own simulation. The time step follows the truncation error closely (trtol 0.15) with a largest step of 20 ps. tests/char.test holds the nominal point's rising delay and falling transition at a step ten times finer within 1 ps.

The other figures are defined as follows.

- Pin capacitance is each input's charge over the 350 mV swing, the mean over the grid and both edges.
- Leakage is the power of every source in each state, the two states being inp above inn and below it. The receiver's static bias current dominates it, and isr_bias's own current is counted too, because it is the receiver's bias.
- Internal power is booked on inp only, since inn switches with it. An edge's energy is what vdd33 and vdd deliver over its 10 ns, less the load's C vdd^2 on a rising edge and less the static power of each state. The static power changes when the comparator switches, and the load does not move that time, so the split between the two states is taken at the crossing with the least load of the same slew.

The two edges' energies are held against a second simulation in tests/char.test. A square wave of the nominal slew and load with a 20 ns period gives 0.286 pJ a cycle beyond the two states' static power and the load, and the characteriser's rising and falling edges give 0.213 + 0.043 = 0.255 pJ. The characteriser cuts each edge's tail off after 10 ns, and the square wave keeps it. signoff's arcs check reports 59 fJ at tt for the same sum at 0.05 ns and 5 fF, against our 257 fJ, and passes it as compared only roughly. We have not found which part of its window the difference comes from.

| Figure at 0.1 ns and 0.02 pF | tt | ss | ff |
|---|---|---|---|
| Delay, out rising | 606.0 ps | 721.5 ps | 512.1 ps |
| Delay, out falling | 554.8 ps | 654.0 ps | 475.2 ps |
| Transition, out rising | 43.9 ps | 68.2 ps | 29.4 ps |
| Transition, out falling | 42.9 ps | 69.4 ps | 29.9 ps |
| Delay per load from 20 to 100 fF (drive), out rising and falling | 0.80 and 0.81 ps/fF | 1.25 and 1.34 ps/fF | 0.51 and 0.55 ps/fF |
| Capacitance of inp and inn | 127.1 and 129.5 fF | 131.0 and 133.0 fF | 127.0 and 129.6 fF |
| Leakage, mean of the two states | 4.48 mW | 4.46 mW | 5.02 mW |
| Internal energy, out rising and falling | 0.213 and 0.043 pJ | | |

These figures are read from the committed Liberty, which `make lib` wrote. signoff's arcs check ran each table again at one grid point per arc and edge, and the fast corner's run also between grid points, and found every delay and transition within 0.3 ps of the table at the grid points and within 3.8 ps (0.7%) between them (clean-clone run at de5408c). The rx bench's delay at tt (544 ps, the mean of both edges) is 36 ps below the Liberty's mean at about the same slew, because that bench switches every 5 ns, before the common-mode loop has settled.

The Verilog model's specify block is written from the typical Liberty at 0.1 ns and 0.02 pF by char/specify.tcl. signoff holds each specify delay within the range of the tables of every corner in its configuration, so one value must lie within both the tt and ss tables and the ff tables, and a min:typ:max triple taken from the three corners fails both runs. The ss and ff delays therefore reach a timing simulation as SDF from their Liberty.

## Lane

Each signal slice of isr_lane_lvds holds one isr_clamp_rc_lv on vdd, and the clamp slice holds isr_clamp_rc_hv on vdd33. The two isr_clamp_rc_lv are sized together on their rc-extracted netlists for the textbook pulse, so that every sg13_lv device of the lane meets the thin-oxide row of the Limits table in every pin pair and polarity. The lane is not built yet, and its cases stand on the pending list.

## Demonstrator and checker

The demonstrator is source-synchronous. Lane 0 receives a forwarded clock at half the bit rate, and each data lane is captured on both edges of lane 0's output. The checkers run in that clock's domain. No lane's data passes through a synchroniser, and only lock flags and Gray-coded counts cross into the core clock.

A Gray-coded count of the forwarded clock crosses as well, and the core reads a lane as locked only while that count advances. A forwarded clock that stops after lock, or never starts after power-up, drops every lock.

A PRBS-7 checker predicts each bit as the XOR of the bits seven and six before it. It is locked after 127 correct predictions in a row whose seven-bit history was never all zeros, and it drops lock on any error or on seven zeros in a row. A lane stuck at 0 or at 1 therefore never reads as locked. The prbs bench's checker and the demonstrator's RTL checker both follow this definition. The Tcl checker is benches/lib/prbs.tcl, which the rx bench uses already. The RTL checker is not built yet, and its cases stand on the pending list.

## Solvers

ngspice 45 is built here with the KLU sparse solver, which runs our pulse decks about four times faster than its default solver, Sparse 1.3 (section Bench times). The kit's own notes warn that KLU does not serve every simulation, so every ngspice bench runs each case down one ladder, and a case moves to the next rung only when its run fails.

| Deck | Rungs, in order |
|---|---|
| transient | relaxed gear on KLU, relaxed trap on KLU, relaxed gear on the default solver, relaxed trap on the default solver |
| operating point, AC, DC sweep | KLU, the default solver |

A run fails on a non-zero exit, an error message of ngspice, a transient that stopped short of its end, a figure that is missing or not a number, or a log that names another linear solver than its rung asked for. Each figure is printed with the rung that gave it (gear-klu, trap-sparse, klu). tests/pulse.test shows a case that fails on KLU finishing on the default solver, and each bench's test file runs one case or sweep of the bench on each solver alone and holds every printed figure within 0.1%.

A KLU run that finishes with a wrong figure would pass the ladder, so each bench checks its worst cases again (review finding BR-4). After its report, it runs again on the default solver, on the same method, every case that sets the figure of a binding row of signoff/isr.toml and every case whose own value lies within 5% of a bound of such a row. It then works out each row's figure with those runs in place, prints both figures, and prints recheck_apart_pct, the largest difference between them in percent, counting also the own values of the other cases run again. A row of each bench but leak (chain_recheck, tlp_recheck and so on) holds that figure at 0.1% at every corner, so the check fails where any figure moves by more than 0.1%. A rerun that does not finish leaves no figure, and the row fails with it. The bench's exit does not depend on the check, so that its other rows are still judged where the check fails.

| Bench | Rows | Cases run again |
|---|---|---|
| chain | chain_gate_peak, chain_reverse | the case of each worst, and every case within 5% of 5.3 V or 1 mA |
| tlp | tlp_hv_6a, tlp_lv_6a | the two charge levels that bracket 6 A on each side |
| clamp | clamp_hv_leak, clamp_lv_leak, clamp_lv_leak_hot, clamp_hv_ramp, clamp_lv_ramp | both leakage runs and both 10 us ramps |
| leak | none of its own | none: its two runs are the clamp bench's leakage runs, which clamp_recheck covers |
| padcap | pad_cap | its one run |
| term | term_rdiff | the DC run |
| bias | the six bias rows | the operating point and sweep, both ramps and the held start |
| rx | rx_max_rate, rx_vic_low, rx_vic_high | for each condition, the run at the figure's rate, the first failing rate, and the run at 1.0 Gb/s |
| offset | rx_offset | its one sweep, in each sample |

On one netlist the two solvers gave every transient figure that the check ran again to the printed digit. The clamps' leakage is read where it returns on iovss, through a 0 V source. Read as the supply's own branch current, the hv clamp's 0.9 nA at tt came out 0.06 to 0.88% apart on the two solvers, and 0.900 to 0.909 nA on either as the node order of the extraction changed: that current is summed over 2.2 mOhm resistors from nodes at 3.6 V, whose rounding is worth picoamperes. The return network sits at 0 V, and there both solvers read 0.907945 nA on each of four extractions (tests/clamp.test holds the two solvers equal on the extracted clamp, and the supply's current within 2% of it). The node order changes from one extraction of the same layout to the next, and so do the figures that hang on the time steps: the chain's reverse current at ss, which grows tenfold for about 0.15 V more at the pad, read 0.016107 mA in one sign-off run and 0.015621 mA in the next, with its pad 1.3 mV apart.

A case's own value is the figure that it alone would give: its gate peak or reverse current on the chain, its rate (0 where it fails) on the rx bench. A tlp point has no bound of its own, so only the two levels around 6 A run again.

## Bench times

A later CI machine may have two cores, so every bench is timed on two. signoff starts as many commands side by side as it has cores, and each bench runs a quarter of the cores as ngspice workers, at least one, so on two cores every bench runs one ngspice at a time on a core of its own. The times below are each bench's own time, run as signoff runs it (its variables set, OMP_NUM_THREADS=1) under `taskset` on two cores of its own, on the netlists and headers that `signoff sim` had written, so without the extraction (55 to 100 s). The KLU column is the bench as it is, worst-case check included, and the next column is that check's share. The default column is the same bench with the KLU rungs taken out of both ladders, which leaves its check nothing to run again. Each time-out (`minutes` in signoff/isr.toml) is at least twice the longer corner of either column.

| Bench | tt, KLU | of which the check | tt, default | ss, KLU | of which the check | ss, default | Time-out |
|---|---|---|---|---|---|---|---|
| chain | 106 s | 37 s | 293 s | 116 s | 37 s | 313 s | 20 min |
| tlp | 117 s | 42 s | 275 s | 131 s | 46 s | 282 s | 18 min |
| clamp, each of its two runs | 66 s | 42 s | 88 s | 77 s | 49 s | 109 s | 10 min |
| leak | 3.4 s | none | 3.0 s | 3.5 s | none | 3.4 s | signoff's own |
| padcap | 0.8 s | 0.3 s | 0.5 s | 1.4 s | 0.4 s | 0.6 s | signoff's own |
| term | 0.8 s | 0.1 s | 0.6 s | 1.1 s | 0.2 s | 0.7 s | signoff's own |
| bias | 17 s | 9 s | 9 s | 21 s | 9 s | 11 s | 5 min |
| rx | 288 s | 134 s | 193 s | 326 s | 164 s | 203 s | 20 min |
| offset, each sample | 7.0 s | 2.6 s | 2.5 s | 4.4 s | 2.4 s | 2.6 s | 5 min |

KLU alone, the KLU column less its check, runs the pulse benches about four times faster than the default solver: the chain 69 s against 293 s at tt, the tlp sweep 75 s against 275 s, the clamp bench 24 s against 88 s. On the receiver it gains less (154 s against 193 s at tt), and on the small decks of operating points and sweeps it gains nothing. The offset sweep is slower on KLU (4.4 s against 2.5 s at tt). The check costs most on the rx bench, which runs PRBS runs again for each condition (the run at its rate, the first failing rate above it and the run at 1.0 Gb/s: six runs at tt and eight at ss), so that bench takes longer than on the default solver alone. offset runs 30 samples at tt only, each with its check.

The clamp bench runs twice at each corner, once more at 125 C for clamp_lv_leak_hot (at ss the same temperature again). Its ramps take 500 time points each (tests/clamp.test holds the peaks at four times the points within 1%).

The logic check runs each cell's named bench once more. A cell with no logic names the cheapest bench that holds it: padcap for isr_esd_dual and isr_esd_sec, leak (the clamp bench's leakage runs alone, rows leak_hv and leak_lv) for both clamps, term and bias. Every row still runs on its own bench. padcap's pad_cap row is pending, so the two primaries' logic items stand on the pending list with it.

The whole of `.ci/run` on a clean clone of main with an empty HOME, which prints its wall time and CPU-minutes at its end, took 18 min 19 s and 44.0 CPU-minutes on four cores (`taskset -c 4-7`, commit c448de3), against 26 min 13 s and 62.7 CPU-minutes for the tree before KLU (ae3c2a0) on the same cores, taken by `/usr/bin/time` since that tree's .ci/run printed none. On two cores (`taskset -c 0,1`) the same run at c448de3 took 24 min 28 s and 44.0 CPU-minutes, against 34 min 29 s and 59.1 CPU-minutes at ae3c2a0. Both two-core runs had other work on the remaining cores. After the clamp bench took its leakage from the iovss return, the run at 8b0f2b6 took 11 min 18 s and 41.2 CPU-minutes on all eight cores, and every recheck row passed at both corners.

The receiver's characteriser runs 50 transients and two operating points at each of its three corners, one ngspice each, about 2 CPU-minutes a corner. `make lib` took 59 s and 6.1 CPU-minutes on eight cores. With it, tests/char.test, the models checks of both configurations and the fault char_slew_thresholds, the clean-clone run at de5408c took 14 min 52 s and 58.3 CPU-minutes on eight cores, and 32 min 36 s and 59.8 CPU-minutes on two (`taskset -c 0,1`, with the loop budget's sweeps on the other cores).

## Area

Areas are the `CELL.area_um2` figures of `signoff run signoff/isr.toml`.

| Cell | Size | Area | Share of the lane (43,200 um2) |
|---|---|---|---|
| isr_esd_dual | 80.00 x 137.50 um | 11,000.0 um2 | 25.5% |
| isr_esd_sec | 36.49 x 53.65 um | 1,957.7 um2 | 4.5% |
| isr_clamp_rc_hv | 217.96 x 110.58 um | 24,102.0 um2 | 55.8% |
| isr_clamp_rc_lv | 59.86 x 103.22 um | 6,178.7 um2 | 14.3% (two in the lane: 28.6%) |
| isr_term100 | 149.40 x 88.70 um | 13,251.8 um2 | 30.7% |
| isr_bias | 82.04 x 36.98 um | 3,033.8 um2 | 7.0% |
| isr_rx_lvds | 166.52 x 62.54 um | 10,414.2 um2 | 24.1% |

Neither clamp nor the termination fits where the plan puts it.

- isr_clamp_rc_hv is shaped for the body row: its 240 fingers stand in one row 218 um wide, and it is 110.58 um deep. It grew from 17,436 to 23,439 um2 in one row, because one row leaves the inverter and the MIMs less room to share, and to 24,102 um2 with the tie columns (section Layout).
- Each isr_clamp_rc_lv needs 6,179 um2 in a signal slice. Beside isr_esd_dual and isr_esd_sec as drawn, a signal slice has 14,400 - 11,280 - 1,958 = 1,162 um2 left, so one instance is 5.3 times too large, before the termination and the receiver. Counting only the primaries' own 660 um2 each, as finding CR-1 of the design review does, seven of them leave 9,780 um2.
- isr_term100 is 149.40 um wide against a slice's 80 um, because its two 70 x 70 um capacitors stand side by side. It needs 13,252 um2, more than eleven times the 1,162 um2 that a signal slice has left, and the reserved capacitor rows hold only about a tenth of its capacitance (section Termination).
- isr_rx_lvds is 166.52 um wide and fits the width of the lane's body row (240 um). With isr_clamp_rc_hv, two isr_clamp_rc_lv, isr_term100 and isr_bias as drawn, the body row would hold 63,159.2 um2 against its 43,200 um2 (240 x 180 um), 146%, before any MIM is stacked over devices.

The lane's floor plan therefore changes before the lane is drawn (review finding OF-3).
