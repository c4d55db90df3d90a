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

- Core pins sit on the inner edge (y = 180 um) on Metal2, centred on the ihp-sg13g2 platform's Metal2 tracks.
- The 3.3 V supply vdd33 runs on a TopMetal2 track of its own across the lane and enters at the inner edge. It is never a ring band.
- The regions for the capacitors of the termination and the clamp are not fixed yet. Metal5 and TopMetal1 are free of the bands at y = 60 to 66 um, 119 to 126 um and 134 to 140 um, and the regions are chosen among these with the first capacitor.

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

## Human-body pulse

We recompute the figures of the human-body model before using them.

| Network | C | Series R | Charge voltage | Peak current into a short (V/R) | Time constant (RC) |
|---|---|---|---|---|---|
| textbook | 150 pF | 667 ohm | 4000 V (0.6 uC / 150 pF) | 6.0 A | 100 ns |
| Figure 2.1 | 100 pF | 1.5 kohm | 4000 V | 2.67 A | 150 ns |

The charge of 0.6 uC on 150 pF gives Q/C = 4000 V. A discharge time constant of 100 ns on 150 pF needs 100 ns / 150 pF = 667 ohm in series. The network of Figure 2.1 of ESD in Silicon Integrated Circuits (2nd edition) is 100 pF and 1.5 kohm. Every pulse bench runs both networks, with 1 pF from the zap node to ground.

## Limits

| Item | Limit | Source |
|---|---|---|
| Gate-oxide voltage of a receiver input device during a pulse | at most 5.3 V | BVDSSNHV045 minimum, SG13G2 Process Specification, section 2.4 |
| The same, stretch goal | at most 3.3 V | DC VGS maximum, SG13G2 Process Specification, section 2.4 |
| Termination centre tap against iovss during a pulse | at most 15 V | BVMIM minimum, SG13G2 Process Specification, section 2.12 |
| Isolation resistor current per um of width | reported, not limited | IMRPPD, SG13G2 Process Specification, section 2.8; a DC lifetime limit, so only a caveat for a pulse |

The kit documents no pulsed gate-oxide limit. The lowest documented breakdown of the thick-oxide devices is taken as the ceiling during a pulse.

## Area

| Cell | Area | Share of the lane (43,200 um2) |
|---|---|---|
| isr_esd_dual | not drawn yet | |
