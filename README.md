# isthmus-lanes

Protected high-speed input slices for IHP SG13G2. Each slice takes one position in an sg13g2_io pad ring, carries a pad through ESD protection into an LVDS receiver, and hands a 1.2 V CMOS output to the core. The specification is doc/spec.md, the review table doc/design_review.rst and the protection study doc/protection.md.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every view of every cell, the receiver's Liberty at tt, ss and ff (`make lib`, into build/lib) and its Verilog model's delays (`make specify`, into build/verilog) |
| `make test` | runs our own checks (tcltest), the kit's KLayout LVS on each cell (`make lvs-klayout`), the finger check (`make fingers`), the latch-up check (`make latchup`), the library's signoff run, the datasheets from that run (`make datasheets`, into build/datasheets) and the fast corner's signoff run (`make signoff-ff`) |
| `make fingers` | compares the width, length and count of the MOS fingers of each cell that has them between its schematic and its netlist from `signoff extract` |
| `make latchup` | checks that every part of each cell's N+Activ outside NWell lies within 20 um of a substrate tie, as the kit's rule LU.b asks (tools/latchup.py). The kit's deck flags a shape only when all of it is farther. |
| `tclsh study/budget/sweep.tcl` | the loop budget: the chain at ss with a resistor stepped into vdd33 before the hv clamp, for the drawn stage and its variants, into study/budget/results.txt, after `signoff sim signoff/isr.toml chain --corner ss` (6.5 minutes and 31 CPU-minutes on 6 cores, with the wider clamp drawn and extracted) |
| `tclsh study/chain/sweep.tcl` | the protection study's sweep of diode counts, isolation resistor and stand-in clamp, into study/chain/results.txt (about 2 minutes on 8 cores); with `--out FILE` and a clamp of `rc`, on the library's rc-extracted hv clamp (study/chain/results_rc.txt) |

## Tools

The project needs the kit ihp-sg13g2 under PDK_ROOT, tclsh with tcltest, Magic, KLayout, xschem, ngspice, iverilog and Verilator (for the Verilog models' tests) and the `signoff` command. signoff is the project's sign-off, and a run is signed off only when its last line is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, which is where the cells and benches not built yet are listed. The committed lib/, verilog/isr_rx_lvds.v and doc/datasheets are copies of what `make` and `make datasheets` write, and the rebuilt checks hold them equal.
