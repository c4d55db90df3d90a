Design review table
===================

Each finding of the design review held on the plan, each case of the second review's list, and each finding of our own, with its severity, the fix or the reason for none, and the test or run that covers it. Most parts are not built yet, so most findings are carried by the issue that builds the part and stand on the pending list (signoff/pending) until then.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - DR-1
     - The up diodes on iovdd, which no cell clamps, put the pad at 16.4 V with the current in the diode model's substrate breakdown.
     - high
     - Both primary diodes sit on the lane's own rails (pad to vdd33, iovss to pad). isr_esd_dual is drawn so.
     - isr_esd_dual's schematic and layout (signoff lvs). The chain bench runs on exactly vdd33 and iovss and reports reverse_ma: 0 mA at tt and 6 nA at ss with four up and three down, where two of each put 484 mA through the down diodes (``signoff run signoff/isr.toml``, doc/protection.md). chain_reverse passes. The lane's ring fixture waits for the lane.
   * - DR-2
     - A layout-only fault in a cell with its own netlist gives a signoff error, not a catch.
     - high
     - Faults in such cells change the schematic and the generator together and rerun our extraction in their build; a layout-only strap is a second entry with fails = "lvs".
     - [[fault]] sec_resistor_shorted (rppd w 50 um, l 0.4 um in xschem/isr_esd_sec.sch and magic/isr_esd_sec.tcl, build ``make views``) is caught by spec:chain_gate_peak at 10.29 V; sec_resistor_strap (a Metal2 strap in the generator only) is caught by lvs. Both pass signoff's faults check in ``make test``. Closed.
   * - DR-3
     - Pulse budget measured on schematic decks; 3% of runs fail to converge.
     - medium
     - Clamp fingers of at least 50 um, 1 pF at the zap node, a fixed solver ladder, a step-count bound, a worker pool sized from the core count.
     - benches/lib/pulse.tcl, used by the chain, tlp and clamp benches: 1 pF at the zap node, relaxed gear then relaxed trap with the method printed per case, ``stop after`` 200,000 points, a pool of ``nproc`` workers with one ngspice thread each. tests/pulse.test holds gear and trap within 0.1 V and shows a stalling deck stopped at the count on both rungs. The clamps are extracted with resistance, hv as 240 fingers of 50 um and lv as 180 of 25 um. On the rc-extracted hv clamp a chain case took 292 s with a 50 ps largest step and 31 s with 0.5 ns, for a gate peak 0.015 V apart, so the pulse benches take 0.5 ns. ``signoff run signoff/isr.toml`` took 11.3 minutes on 8 cores (50 CPU-minutes), faults included. Closed for the cells; the lane's sweep is open.
   * - DR-4
     - A clamp that meets 5.3 V at ss does not fit in two positions.
     - high
     - A lane of three positions; each cell's area recorded in doc/spec.md, section Area.
     - doc/spec.md, section Area: isr_esd_dual 11,280.0 um2, isr_esd_sec 1,957.7 um2, isr_clamp_rc_hv 17,436.0 um2 (79.16 x 220.26 um, 121% of the clamp slice and taller than it), isr_clamp_rc_lv 6,054.9 um2 (each of two, against 1,162 um2 left in a signal slice). The hv clamp is 12,000 um. Open, with finding OF-3.
   * - DR-5
     - The pad capacitance row measured the termination.
     - high
     - Pad capacitance with padp and padn in antiphase; the single-ended figure printed without a limit.
     - benches/padcap.tcl measures the chain at 1 GHz with the pad at 1.2 V; the chain has no termination, so its single pad is the figure. tests/chain.test holds it to the junction sum of the model cards (297.4 against 297.6 fF). pad_cap is 648 fF (tt) and 655 fF (ss), over the bound, and stands on the pending list (finding OF-4). Antiphase drive waits for the lane. isr_term100 holds its centre tap with 14.9 pF (tt), 28.7 ohm of common-mode impedance at 1 GHz (doc/spec.md, section Termination), which the antiphase drive relies on.
   * - DR-6
     - iovss and the core's vss short in block LVS through the substrate.
     - medium
     - doc/spec.md, section Supplies and grounds, states they are one node; the demonstrator joins them in metal.
     - Stated. The demonstrator's LVS is open.
   * - DR-7
     - Slice edges did not match the kit's cells below Metal2.
     - high
     - Edge bars read from sg13g2_Filler1000's GDS into doc/spec.md; isr_abut_ring in signoff once a lane exists.
     - tests/edge_bars.test passes in ``make check``. Abutment open.
   * - DR-8
     - The RC-node fault is invisible to the pulse rows.
     - medium
     - Powered clamp bench with leakage and ramp rows; rc_node_open fault with a leakage entry.
     - benches/clamp.tcl: leakage at 3.6 V and 1.32 V (rows clamp_hv_leak, clamp_lv_leak, clamp_lv_leak_hot) and the peak current on a 10 us ramp (clamp_hv_ramp, clamp_lv_ramp), with the 1 us ramp printed. [[fault]] clamp_rc_node_open is caught by lvs and clamp_rc_node_open_leak by clamp_hv_leak (the cut RC node leaves the clamp on: 21.9 mA at tt and 16.8 mA at ss against 10 uA). The leakage is taken at ngspice's operating point, which it finds by stepping when the cut leaves a node on a capacitor alone. Closed.
   * - DR-9
     - Demonstrator fill pushes Metal3 to Metal5 over their maximum.
     - medium
     - The demonstrator fills Activ, GatPoly, Metal1 and Metal2 only.
     - Demonstrator. Open.
   * - Noted
     - Metal and via resistance on the 5 A paths is not in the capacitance-only netlists.
     - not ranked
     - Buses sized from estimates of their resistance, which are stated beside the pulse figures.
     - isr_esd_dual's estimates in doc/spec.md, section Primary protection (0.114 to 0.245 ohm from a pin's ends to the farthest diode, about 1.5 V at 6 A, stated in doc/protection.md beside the chain's figures). Open until an rc extraction of the ESD path exists.
   * - Noted
     - The lane macro needs a fast-corner Liberty.
     - not ranked
     - A configuration of its own, signoff/isr_ff.toml.
     - signoff/isr_ff.toml runs the models checks at ff (1.32 V, 3.6 V, -40 C) on lib/isr_ff.lib, which char/char.tcl writes for isr_rx_lvds, and its liberty, logic and arcs pass. The lane's own fast-corner Liberty comes with the lane. Open.
   * - Noted
     - The receiver rows hold the common mode at 1.2 V only.
     - not ranked
     - The rx bench covers 0 to 2.4 V at ss (rows rx_vic_low and rx_vic_high).
     - The rx bench runs 100 mV at 0.05 V and 2.35 V common mode at both corners, and rx_vic_low and rx_vic_high pass (finding SR-3). Closed.

Cases of the second review
--------------------------

The four cases were each run on the shortest deck or model that shows them (``make -C study/review2``, one ngspice thread, fixed seed 7). All four held.

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Case
     - Failing case and our run
     - Severity
     - Fix
     - Covered by, state
   * - SR-1
     - A vdd zap with no 1.2 V clamp passes every hv row. Our run (three sg13_lv inverters, textbook pulse with a 2 ns rise, tt) put 204.6 V across an sg13_lv device with no clamp and 4.67 V with a 1000 um RC-triggered clamp.
     - high
     - The lane holds two isr_clamp_rc_lv sized for the full pulse; locked rows lane_lv_peak (2.0 V, BVDSSN013) and tlp_lv_6a.
     - isr_clamp_rc_lv is built: two in parallel hold 1.96 V at 6 A at ss on their rc-extracted netlists (tlp_lv_6a, 2.0 V). The lane's own row lane_lv_peak waits for the lane (pending row isr:spec:lane_lv_peak). The 2 ns rise is held by tests/pulse.test against 2.2 L/R for both networks (2.04 and 2.09 ns against V/R, with the print step as the largest step). Open for the lane.
   * - SR-2
     - A two-flop synchroniser on asynchronous PRBS-7 data. Our model: 152 errors in 20,000 bits at 100 ppm (edge window of 0.01 bit), 7520 at 0 ppm with the edge-aligned phase, none at 0 ppm centred.
     - high
     - Source-synchronous capture on a forwarded clock; only lock flags and Gray counts cross into the core clock.
     - The specification, section Demonstrator and checker, states the capture. Pending rows plan:demo and plan:case:async_capture. Not built yet.
   * - SR-3
     - A plain sg13_hv NMOS pair (w 10 um, l 0.45 um, 200 uA mirror tail) loses its gain at low common mode. Our run: unity gain at 500 MHz at 0.75 V common mode at tt and 0.88 V at ss; at 0.2 V the tail carries 0.28 nA (tt) and 4.9 nA (ss).
     - high
     - Complementary input stage; locked rows rx_vic_low and rx_vic_high at 100 mV, 0.05 V and 2.35 V common mode.
     - isr_rx_lvds has an NMOS pair and a PMOS pair (bulks on its tail, twice the NMOS tail current) folded into one pair of load resistors, with common-mode feedback (doc/spec.md, section Receiver). The rx bench recovers PRBS-7 at 100 mV on the extracted netlist up to 1.5 Gb/s at ss at both ends of the range and 2.0 Gb/s at tt, the top of its rate list; rx_vic_low and rx_vic_high pass at 1.0 Gb/s (``signoff run signoff/isr.toml``). Closed for the cell; the lane's receiver sits behind isr_esd_sec and waits for the lane.
   * - SR-4
     - A lane stuck low reads as locked with no errors. Our model: the usual checker ends locked with 0 errors on stuck-0; the project's lock definition ends unlocked. Both give the same errors on the good pattern (0), one flipped bit (3), the inverted pattern and stuck-1 (2025 each).
     - high
     - Lock needs 127 correct predictions with a non-zero history and drops on seven zeros; the bias-open lane fault must fail prbs_locked.
     - benches/lib/prbs.tcl holds the checker that the rx bench and the prbs bench use. tests/prbs.test holds its results on 400 bits: the good pattern 0 errors and locked, one flipped bit 3 errors and locked again, the inverted pattern and stuck-1 393 errors and never locked, stuck-0 0 errors and never locked, 126 correct predictions unlocked and 127 locked, and seven planted zeros dropping a lock. The RTL checker, the prbs bench and the bias-open fault wait for the lane and the demonstrator (pending rows isr:spec:prbs_locked, plan:case:stuck_low_lock and plan:fault:rx_bias_open). Open.

Findings of the review of the changed plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - CR-1
     - Two primary diodes of each kind conduct in breakdown at 6 A.
     - high
     - At least four up and three down per pad, sized on extracted netlists; locked rows chain_reverse and lane_reverse.
     - isr_esd_dual holds four up and three down, chosen by the chain study on extracted netlists (doc/protection.md); chain_reverse passes at tt and ss. lane_reverse waits for the lane.
   * - CR-2
     - The lv clamp's margin is lost in its finger strips.
     - high
     - Both clamps rc-extracted, fingers of about 25 um, two instances per lane.
     - Both clamps are rc-extracted in signoff; the lv clamp has fingers of 25 um and the lane holds two. On the extracted pair the wiring adds 0.33 V at 6 A (1.63 V on the schematic, 1.96 V extracted, ss), leaving 40 mV under 2.0 V. The width cannot grow because of clamp_lv_leak_hot (46.8 uA of 50 uA). Since finding PR-1 the source strips join the iovss plane along their length: 1.82 V at ss with hot wiring, 0.18 V of margin. Closed.
   * - CR-3
     - A dead forwarded-clock lane freezes every checker as locked.
     - high
     - A Gray-coded count of the forwarded clock crosses into the core domain.
     - The specification, section Demonstrator and checker, states that a stopped or absent forwarded clock drops every lock. Pending row plan:case:dead_clock. Not built yet.
   * - CR-4
     - The CI budget does not hold on two cores.
     - medium
     - The fast corner in a configuration of its own; the ring fixture's clamp as one instance; 15 pin pairs.
     - signoff/isr_ff.toml holds the fast corner's models checks, so the pulse sweeps run at tt and ss only. The rest comes with the lane and the demonstrator. Open.
   * - CR-5
     - The lv clamp's leakage row ran hot only at ss.
     - medium
     - Locked row clamp_lv_leak_hot at 125 C at tt and ss.
     - clamp_lv_leak_hot runs the clamp bench at 125 C at both corners: 46.8 uA at tt and 6.97 uA at ss for the pair, under 50 uA. In the kit's model a longer gate leaks more per um (doc/spec.md, section Supply clamps), so the gate stays at 0.13 um. Closed, with little margin.

Findings of the review after the six cells
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - LR-1
     - isr_esd_dual's bottom pad bus reached the diodes' trunk through a 1 um Metal2 column of about 4.6 ohm, which the chain netlist did not show.
     - high
     - The column and the bottom bus are gone. The cell is turned over (iovss toward the pad, vdd33 toward the inner edge) and its pad pin is the strip of the trunk under the free row at y 60 to 66 um of the slice, where the slice's riser will land. The slice's riser for 6 A is built with isr_slice_in.
     - magic/isr_esd_dual.tcl and build/abstract/isr_esd_dual.paths.txt: 0.23 to 0.25 ohm from the pad pin to each up diode at 25 C. drc, lvs and lef pass in ``signoff run signoff/isr.toml``. Fixed in the cell; the riser stands in pending row plan:cell:isr_slice_in.
   * - LR-2
     - The reverse-current row passed only because the up path had no metal.
     - high
     - The ESD cells' netlists carry the resistance of every pulse path (tools/pulse_paths.py), and vdd33's pin is on the bus at the inner edge, where the track's vias land.
     - chain_reverse in ``signoff run signoff/isr.toml``: 0 mA (tt), 0.0112 mA (ss, hot wiring), where the old clamp with the primaries' metal and hot wiring gave 2.18 mA. Met, with a current 1,900 times the old 6 nA; the slice's study weighs five up diodes (finding PR-2). tests/pulse_paths.test holds a Metal2 strip to its hand value. Closed for the cells.
   * - LR-3
     - The hv clamp's figures came from pins in the middle of its planes, which the lane cannot reach.
     - high
     - isr_clamp_rc_hv reshaped for the body row (one row of 240 fingers, 217.96 x 110.58 um since the tie columns). vdd33 is a TopMetal2 pin at the middle of its bottom edge, on a plate that comes down through a gap in the MIMs over the drain bus. iovss is a Metal2 pin at the same place, and every source strip joins the Metal3 plane along its length.
     - tlp_hv_6a 3.59 V (tt) and 4.35 V (ss, hot), chain_gate_peak 4.55 V and 5.21 to 5.23 V (from one extraction to the next), clamp_hv_leak and clamp_hv_ramp in ``signoff run signoff/isr.toml``; all met. The pin is one point where the lane feeds a whole edge (finding PR-3). Closed for the cell.
   * - LR-4
     - The slow corner ran hot devices on cold metal.
     - high
     - The chain, tlp, clamp and term benches scale every wiring resistor of their netlist to the run's temperature with TopMetal2's 3800 ppm/K (doc/spec.md, section Hot wiring); vias take the same and stay at their target resistance.
     - benches/lib/wiring.tcl; tests/wiring.test holds a resistor to its hand value at 125, 25 and -40 C. The benches print the count and factor (9,801 resistors at 1.380 in the chain at ss). Closed.
   * - LR-5
     - No supply pin of the six LEFs carried USE POWER or USE GROUND.
     - medium
     - Every pin is written with its use by the cells' generators (isr::pin names the label, because a pin drawn over another pin's box took the other's label). vdd33 and vdd are POWER, iovss GROUND, every other pin SIGNAL.
     - tests/lef_uses.test holds every committed LEF to that rule (tools/lef_uses.tcl), with a missing ground use, power and ground swapped, a garbled USE line, an unended pin and a missing file. lef and rebuilt pass in ``signoff run signoff/isr.toml``; ``make lvs-klayout`` matches every cell. Closed.
   * - LR-6
     - The secondary stage's Verilog model had no body, so a structural lane left the receiver's input floating.
     - medium
     - verilog/isr_esd_sec.v joins pad and gate with a tran, and with an assign from pad to gate where VERILATOR is defined; the datasheet says which.
     - tests/verilog.test: in iverilog the gate follows the pad and the pad follows the gate, and a model without a body leaves both at z; Verilator lints the model clean. Closed.
   * - LR-7
     - The bias start-up fault passed every row, because the ramp benches start from every node at 0.
     - medium
     - The bias bench holds n1 at iovss and n2 at vdd33 through switches for 1 us with vdd33 steady, releases them, and prints the time to 90% of the final current. Row bias_start_held bounds it at 10 us, and the fault bias_startup_removed names that row.
     - bias_start_held in ``signoff run signoff/isr.toml``: about 1 ns after release at tt and 2 ns at ss; the fault reads 20 us (never started) at both corners and is caught. tests/bias.test holds the figure at a five times finer step, shows the schematic without M8 never starting, and has a crossing just past the bound, a cell without the held nets and a waveform that ends before the release. Closed.

Findings of the review of the lane floor plan
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - PR-1
     - Hot metal took the signed-off clamps over their rows, and the lane's supply drops sat inside the gate's loop.
     - high
     - The lv clamp's plane-to-bus step is explained: an island of 3 x 3 um holds 36 cuts of each via, not 64, so 0.50 ohm, and the 1.2 to 1.5 ohm resistors are parallel pieces of it. Taller islands (60 cuts) and Via2 cuts along every source strip bring the lv pair to 1.82 V hot at ss with the same FET. The hv clamp was sized again on its edge-fed netlist (finding LR-3). The supply references that carry no pulse current wait for the slice and the lane.
     - tlp_lv_6a 1.49 V (tt) and 1.82 V (ss, hot), clamp_lv_leak_hot 46.8 uA, in ``signoff run signoff/isr.toml``; doc/spec.md, section Drop at 6 A. Closed for the clamps; the references stand in pending row plan:case:quiet_references.
   * - PR-2
     - The 6 A loop between the rows had no legal low-resistance path.
     - high
     - The lane's pulse loop budgeted by hand in the spec before the slice is drawn, the track's vias where they are legal, and five up diodes if the budget fails.
     - The track's stack is placed in doc/spec.md, section Via landing: Via2 to Via4 in the free row at y 134.6 to 139.4 um, TopVia1 and TopVia2 in a window where the vdd band leaves Metal5 and TopMetal1 (21.0 mohm at 25 C). The loop's pieces total 94.9 mohm hot against the measured budgets (section Loop budget). The primaries' pins sit where that plan lands the riser, the track and the band. Carried by isr_slice_in. Pending row plan:budget:lane_loop.
   * - PR-3
     - A clamp with one pin per net cannot show how the lane feeds it.
     - high
     - The clamps' netlists fed at every via landing of the lane, compared with a flat extraction on one pulse case.
     - Carried by the lane. The hv clamp's pins are at the middle of its feed edge and its long via regions are drawn in 10 um pieces, so that the extraction spreads the feed along the edge (4.93 V at 6 A at ss with single long regions, 4.43 V with pieces, cold). Pending row plan:case:clamp_feed_tiles.
   * - PR-4
     - The lane sweep's time was budgeted from a cheaper deck.
     - high
     - One lane pulse run and one prbs run timed on a stand-in lane before the sweep is sized. Each no-logic cell names the cheapest bench that holds it as its logic stand-in, and every bench's time-out holds on two cores.
     - Every bench timed on two cores (doc/spec.md, section Bench times); the clamp bench's ramps cut from 2000 to 500 points (one run from 730 s to 180 s at ss on two cores) and every time-out set to at least twice its bench's time. isr_esd_dual and isr_esd_sec name padcap (under a second) in place of chain (550 s a corner on one core). The clamps named clamp (155 to 180 s a run) in place of tlp (472 to 491 s), and since finding BR-3 they name leak, the leakage run alone, which takes seconds. The lane's runs wait for the lane: pending row plan:cell:isr_lane_lvds.
   * - PR-5
     - The signal slice had no room at its inner edge.
     - medium
     - A depth budget for isr_slice_in, with the protection below the kit's core-side bars and a double-ring strip at the inner edge.
     - The depth budget is in doc/spec.md, section Depth budget: isr_esd_dual spans y 3.5 to 141.0 um, the double-ring strip y 141.5 to 145.9 um, then 1.8 um (NW.b1) to the kit's NWell bar at 147.73 um, and isr_esd_sec moves to the lane. The slice is not drawn yet. Pending row plan:budget:slice_depth.

Findings of the review of the lane's body row
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - BR-1
     - With the path's metal and hot wiring the chain at ss already puts the pad at 11.945 V, past the down diodes' breakdown onset, with 0.016 mA in reverse, so the 0.5 V that the plan left to the slice and the lane would pass a loop carrying of the order of 100 mA in reverse.
     - high
     - The budget is measured: a series resistance stepped into the chain's vdd33 path at ss until chain_reverse reaches 1 mA, split in the spec between the slice's riser, the vdd33 track's vias and the iovss crossing before the slice is drawn; five up diodes or a wider hv clamp if the pieces do not fit.
     - The budget is measured (doc/spec.md, section Loop budget, from study/budget/sweep.tcl with `benches/chain.tcl --series`): chain_gate_peak reaches 5.3 V at 18 mohm and chain_reverse 1 mA at 37 mohm in series at ss, so the gate binds while the secondaries take vdd33 on the protection's side. With quiet references the budget is 37 mohm, with a drawn 15,000 um hv clamp and quiet references 116 mohm, and with five up diodes and quiet references 187 mohm. The loop's pieces, estimated before layout, come to 95 mohm hot, so the slice takes quiet references and either a fifth up diode or the wider clamp, neither of which fits as drawn (four up diodes fill the 80 um row, and the 300-finger clamp is 270 um wide). Its extracted pieces come with isr_slice_in, and pending row plan:budget:lane_loop holds them. Open.
   * - BR-2
     - isr_rx_lvds routes risers on Metal5 across the cell, so the termination's cap_cmim cannot stack over it as drawn, and a Metal5 plate on ct would face the receiver's channel at about 12 V during a pad zap.
     - high
     - The floor plan either reroutes the receiver's and the bias's risers off Metal5 under the capacitor, signing the receiver off again, or gives the capacitor about 41 um of depth of its own. Over devices the Metal5 plate is iovss and ct the top plate.
     - Carried by isr_lane_lvds. New pending row plan:floor:term_cap. Open.
   * - BR-3
     - CI took 68 CPU-minutes on the review's machine and 157 on ours for the same tree, 34 to 79 minutes on two cores against 60, before the lane.
     - high
     - KLU is the first rung of every ngspice bench's ladder, with the default solver behind it (doc/spec.md, section Solvers). Both clamps name the leak bench, the clamp bench's leakage run alone, as their logic stand-in, so the logic check no longer repeats the ramps. .ci/run prints its wall time and CPU-minutes at its end.
     - Bench times on two cores in doc/spec.md, section Bench times: KLU alone runs the chain, tlp and clamp benches about four times faster than the default solver and the rx bench 1.25 times, and the worst-case check takes part of that back, most on the rx bench. The clamps' logic stand-in takes 3.5 s in place of 66 to 77 s. ``HOME=$(mktemp -d) bash .ci/run`` on clean clones of main, under ``taskset -c 4-7``: 26 min 13 s and 62.7 CPU-minutes at ae3c2a0, 18 min 19 s and 44.0 CPU-minutes at c448de3; under ``taskset -c 0,1``, 24 min 28 s and 44.0 CPU-minutes at c448de3, against 34 min 29 s and 59.1 CPU-minutes at ae3c2a0. Closed for today's benches; the lane's sweep is sized by a review once its runs are timed.
   * - BR-4
     - A KLU run that finishes with a wrong figure was accepted, since the fallback starts only where a run fails, and the two-solver test held one fixed case per bench, not the case that sets the worst figure.
     - medium
     - benches/lib/recheck.tcl: each bench runs again on the default solver, on the same method, every case that sets a binding row's figure and every case within 5% of a bound, and prints recheck_apart_pct, the largest difference in percent. Rows chain_recheck to offset_recheck hold it at 0.1% at every corner.
     - tests/recheck.test: the cases picked with unequal worsts in both orders, on the chain and on the tlp bracket; cases just inside and just outside 5% of a maximum and of a minimum; figures just past and just inside 0.1% in both orders; a garbled, missing or far rerun figure; a case already on the default solver. tests/pulse.test: a case that KLU fails finishing on the default solver, and logs that name another solver or none. Each bench's test file runs one case or sweep on each solver alone within 0.1%. At c448de3 clamp_recheck failed at tt (0.88%): the hv clamp's 0.9 nA leakage, read as the supply's branch current, was resolved only to a few pA, and another clean-clone run passed it at 0.06%. The clamp bench now reads its leakage where it returns on iovss, which both solvers give as 0.907945 nA on four extractions, and every recheck row passes at both corners in the clean-clone run at 8b0f2b6 (0.0001% at most). Closed.

Our own findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - OF-1
     - An ntap1 ring (an NWell ring) around diodevdd_4kv, as the plan drew it, makes the kit's KLayout LVS deck extract no diodevdd_4kv at all and join pad to vdd33: the deck takes a diodevdd inside an NWell hole for the isolated diode.
     - high
     - diodevdd_4kv sits in a ptap1 ring on iovss and diodevss_4kv in an ntap1 ring on vdd33. Each ring collects the minority carriers its diode injects, and the pair still has an NWell isolator and a p+ isolator between the two kinds.
     - ``make lvs-klayout`` on isr_esd_dual; signoff lvs. Fixed.
   * - OF-2
     - The ptap1 rings of isr_esd_dual do not appear in the kit deck's netlist: its ESD diodes hold plain substrate ties on iovss, and a ptap1 whose tie and substrate are one net is folded away.
     - low
     - None in the layout. The rings are drawn with the kit's marker and label. The schematic holds no ptap1 for them, because the deck then reports a mismatch with either wiring of the instance (both terminals on iovss, or the substrate terminal on a net of its own). The closed-ring rule for them needs our own KLayout rule script (the latch-up check of the plan), which is not written yet.
     - Pending row plan:check:tap_rings. Open.
   * - OF-3
     - The chain study needed a 20,000 um stand-in clamp to hold the gate at 5.15 V at ss (10,000 um gave 5.58 V, 15,000 um 5.34 V). With four up and three down primaries per pad, two isr_esd_dual (22,560 um2) and two isr_esd_sec (3,915 um2) take 61% of the lane's 43,200 um2. The drawn isr_clamp_rc_hv (17,436 um2) is taller than the clamp slice, and each isr_clamp_rc_lv (6,055 um2) is five times what a signal slice has left.
     - high
     - isr_clamp_rc_hv holds the gate with 12,000 um, coupling capacitors to its gate and its pins at the middle of its planes (5.16 V at ss on the extracted cell). None yet for the area: the lane's floor plan is revisited before the lane is drawn.
     - doc/protection.md, sections Candidates and Area; doc/spec.md, section Area (``signoff run signoff/isr.toml``). Open.
   * - OF-4
     - The pad capacitance of the chain is 648 fF (tt) and 655 fF (ss) against the 500 fF bound. The kit diode cells carry 135 fF of their own metal on the pad besides about 300 fF of junction, so no wiring change reaches the bound with four up and three down. Three up and two down reach 499 and 503 fF, with the down diodes conducting 0.17 mA in breakdown before the metal drop.
     - high
     - None that keeps the reverse-current margin. pad_cap stands on the pending list with its figure.
     - Pending row isr:spec:pad_cap; doc/protection.md. Open.
   * - OF-5
     - The coupling capacitors from vdd33 to the hv clamp's gate lift the gate with vdd33 on a slow power-up while the inverter is still below its threshold. On the extracted cell without a pull-down the 10 us ramp drew 17.5 mA at ss against the 10 mA of clamp_hv_ramp.
     - medium
     - A 20 kohm rhigh from the gate to iovss, which draws nothing with the gate low and leaves the pulse's edge to the capacitors: 0.13 mA at ss.
     - clamp_hv_ramp in ``signoff run signoff/isr.toml``. Closed.
   * - OF-6
     - Magic's resistance network starts at each pin's label, a point. With the hv clamp's pins at its bottom bus, the planes' spread put the chain's gate at 5.50 V at ss (textbook, positive, against iovss), over the 5.3 V limit.
     - medium
     - First the pins sat at the middle of the rows (5.16 V). Since finding LR-3 the reshaped clamp is fed at the middle of its bottom edge, where the lane feeds it, and reaches 5.21 to 5.23 V at ss with hot wiring, from one extraction to the next.
     - chain_gate_peak in ``signoff run signoff/isr.toml``. Open for the lane (finding PR-3).
   * - OF-7
     - The start-up fault of isr_bias is not caught. With M8 taken out of both views, the reference still reaches 90% of its current 668 us into a 1 ms ramp (tt), because the bench starts every node at 0 and the PMOS gates start low, which starts the loop.
     - medium
     - Started by .ic from its zero state, the schematic without M8 still reached 20.87 uA within 1 ms, because initial conditions are only where the run starts. Held there through switches and then released (finding LR-7), it never starts.
     - bias_start_held and the fault bias_startup_removed in ``signoff run signoff/isr.toml``. Closed.
   * - OF-8
     - The first drawn isr_rx_lvds was three times slower after extraction than its wiring-free netlist suggested. On the extracted netlist at ss the delay at 100 mV and 0.05 V common mode was 1061 ps, and a probe run with the extracted netlist's wiring capacitors left out gave 477 ps. Leaving out only the comparator's nets (y1, y2, pz, z, zb, out, about 17 to 22 fF each) gave 652 ps. The load nodes of the first stage saw only 0.18 V of swing for 100 mV there, too little to steer the second stage fully.
     - medium
     - The PMOS input pair and its sinks doubled (tail 400 uA), the comparator's mirrors doubled, and the first output inverter doubled: 788 ps at the same point, and rx_vic_low at ss went from 1.0 to 1.5 Gb/s.
     - rx_vic_low and rx_vic_high in ``signoff run signoff/isr.toml``. The comparator's wiring is still most of its delay. Open for a tighter placement of the sg13_lv devices.
   * - OF-9
     - signoff runs each command bench with OMP_NUM_THREADS=1, which GNU nproc reports as the core count, so our benches' worker pools ran one ngspice at a time there. On one core the chain bench took 7.4 minutes at tt, the clamp bench 5.5, the rx bench 5.4 and the tlp bench 4.9. With the rx and offset benches beside them, the chain (10-minute time-out) and the clamp (5 minutes) gave no value in a whole run. Pools of the whole machine in every command were no better: signoff starts as many commands as it has cores, the load rose to about 88 on 8 cores, and tlp and clamp timed out at tt.
     - medium
     - The pools read the core count with OMP_NUM_THREADS unset and take a quarter of it under signoff (SIGNOFF_DIR set), the whole of it elsewhere. Every ngspice still runs one thread. The time-outs of the chain, tlp, clamp and rx benches are 20, 15, 15 and 20 minutes, each stated beside its bench with its time on one core.
     - tests/chain.test (the count, alone and under signoff); the chain, tlp and clamp rows in the clean-clone run of .ci/run. Closed.
   * - OF-10
     - The review's random fault draw (seed 20261223, 10 faults) had one survivor: the PMOS of isr_clamp_rc_lv with ng 72 in place of 36 in the schematic alone, the same total width, passed signoff's lvs, ``make lvs-klayout``, the tests and the spec. Both LVS runs merge the layout's 36 parallel fingers of 25 um and compare 900 um with the schematic's 72 fingers of 12.5 um.
     - medium
     - ``make fingers`` (tools/fingers.tcl) compares the width, length and count of every MOS finger of each cell with MOS devices between its schematic netlist and the netlist of ``signoff extract``, which keeps one device per drawn finger.
     - [[fault]] clamp_lv_pmos_ng72 with its pending row, whose reason starts with 'tool:', since signoff's lvs lets it through. tests/fingers.test applies the patch to a copy of the schematic and shows ``make fingers``'s check failing on it. Open in signoff, caught by our own check.
   * - OF-11
     - The review's random fault draw (seed 20261224, 10 faults) had one survivor: the Metal2 half of isr_clamp_rc_hv's source and drain buses dropped from magic/isr_clamp_rc.tcl passed drc, lvs, lef, ``make lvs-klayout``, ``make fingers``, the tests and the spec, with tlp_hv_6a read at 4.3642 V against 4.3649 V at ss.
     - low
     - None needed in the design: the line drew nothing that stays. Later shapes paint the same Metal2 again in both clamps: the Via2 regions over every source bus (clamp::via paints both metals over its whole box, in 10 um pieces for hv) and the drain buses' own Metal2 rectangle (1 um wider on each side in the lv clamp). The line is dropped.
     - With and without the line both clamps' GDS XOR to nothing on every layer, their LEFs and the netlists of ``signoff extract`` are byte for byte the same, and the tlp bench reads hv_v_at_6a_v = 4.3649 V at ss on both, on the default solver and on KLU. The review's 4.3642 V was not reproduced. Closed: the survivor changed no shape.
   * - Template
     - A kit update that moves a band or a track would go unseen.
     - medium
     - The slice template, edge bars and core pin track are read from the kit and the platform by tools/ and compared with doc/spec.md.
     - tests/template.test and tests/edge_bars.test pass in ``make check``.
