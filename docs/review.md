# Review table

Each finding of the design review held on the plan, with the test or run that covers it and its state. No cell is drawn yet, so most findings are carried by the issue that builds the part.

| Finding | Covered by | State |
|---|---|---|
| DR-1 primary current had no clamped path | chain bench on the lane's rails, reverse_ma figure (issue 3) | open |
| DR-2 a fault in a cell with its own netlist turns into an error | sec_resistor_shorted changes both views and reruns our extraction; the strap is a second entry with fails = "lvs" (issue 3) | open |
| DR-3 pulse budget measured on schematic decks | clamp fingers of at least 50 um, solver ladder and step-count tests (issue 3) | open |
| DR-4 the clamp does not fit in two positions | three-position lane in docs/spec.md, section Area; per-cell area from the first layout on | open |
| DR-5 pad capacitance measured the termination | padcap bench in antiphase on the lane; single-ended figure printed without a limit | open |
| DR-6 iovss and vss short in block LVS | docs/spec.md, section Supplies and grounds; the demonstrator's LVS | stated in the spec; run open |
| DR-7 slice edges below Metal2 | edge bars read from sg13g2_Filler1000's GDS by tools/edge_bars.py into docs/spec.md, compared by tests/edge_bars.test; isr_abut_ring in signoff once a lane exists | bars stated; abutment open |
| DR-8 RC-node fault invisible to pulse rows | powered clamp bench with leakage and ramp rows; rc_node_open fault | open |
| DR-9 demonstrator fill over the metal maximum | demonstrator fills Activ, GatPoly, Metal1 and Metal2 only | open |
| Metal and via resistance missing on the pulse path | hand estimate beside each pulse figure (issue 3) | open |
| Fast-corner Liberty for the lane macro | third corner in signoff/isr.toml once the lane exists | open |
| Receiver common mode held at 1.2 V only | receiver bench over 0 to 2.4 V at ss | open |
| Slice template read from the kit's LEF | tests/template.test compares docs/spec.md with tools/slice_template.tcl | passes in `make check` |
