# Unmet list

Every cell, row, gate, figure and fault of the whetstone-div specification
(version 3) that is not built or not met yet, each with its reason. CI prints
this file. It is empty only when all are built and met; no release is cut
while it holds a row. One line per item: `- [ID] what — why`.
Built so far: the SCL cells wsd_scl_latch and wsd_scl_div2 (issues 2 and 5; redrawn and resized in issue 6); the row template and the 16 row cells of §3 with the abutment array and their area beside the kit (issue 7). Of version 3's new definitions the project applies §4's "divides correctly" and amplitude, each junction counted once, every parameter range drawable, §3's toggle rate of wsd_tspc_div2 and row-end cell, and §8's 2-core CI; the rest are listed below.

## Cells not built
- [cell wsd_scl_dff] §4 retiming flip-flop — not built yet
- [cell wsd_cml2cmos] §4 CML-to-CMOS converter (>= 90 % / <= 10 % of VDD at rated frequency) — not built yet
- [cell wsd_scl_div23] §4 2/3 cell with modulus gating — not built yet
- [cell wsd_scl_bias] §4 bias cell and its stated DC test — not built yet; the benches bias VBIAS with a diode-connected replica of the tail the description names instead
- [block wsd_backend] §7 CMOS back end, a routed block of every row cell — not built yet (routed-block issue)

## Definitions of version 3 not yet applied
- [figure wsd_tspc_div2 minimum clock frequency and stopped-clock current] §3 (version 3): a dynamic cell states its minimum clock frequency and its supply current with the clock stopped high and stopped low, at typ and slow; wsd_tspc_div2 is a dynamic (TSPC) cell — not measured yet
- [figure §5 C_L as the whole output node] §5 (version 3) defines C_L by an AC admittance at the balanced operating point (wiring, devices and rated load); the jitter model that uses it is not built (see [model jitter §5]); the caps step's extracted-wiring figure is not C_L
- [figure §7 band and modulus partition] §7 (version 3): each stage's drive and band (the first stage from 0.9 times its rated input frequency up), the NOR-principle partition of the modulus control and its loop bench at slow and typ; §4 (version 3): wsd_scl_div23's rated input frequency of at least 6.4 GHz at slow in both moduli — not built (no wsd_scl_div23 and no prescaler yet; see [cell wsd_scl_div23], [prescaler §7])

## Figures and views not built or not met
- [figure row cells beside the kit's cells] §3 comparison: each row cell and the kit cell of the same function and drive (its description's kit_cell; wsd_tspc_div2 beside sg13g2_dfrbp_1 wired as a toggle, §3 and §7) extracted by the same flow from their GDS and simulated on the same bench at the same corner, load and input transition, with delay, transition, input capacitance, leakage, switching energy and maximum toggle rate side by side with the ratio and the kit's own Liberty figure — not built; only the areas stand side by side (lib/area.md, make row-area, 2026-12-17: every cell at or below the kit cell's area, wsd_tspc_div2 20.97 against 52.62 um^2)
- [figure SCL clock-to-output edge order] the independent bench (flow/sim/crosscheck_scl.tcl) re-measures every figure of the tables, but the rising and falling clock-to-output delays of wsd_scl_latch and wsd_scl_div2 (symmetric cells) differ by less than the bench's tolerance, so a swap of those two columns would not be caught — listed until a bench can tell them apart
- [figure SCL low-frequency sine drive] with a slow sine clock the divide-by-2 fails: judged by §4 (version 3: every zero crossing of V(Q) - V(QN)), the extracted wsd_scl_div2 does not divide at the §4 amplitude (0.20 V per side) at 0.5 GHz at typ and at 0.5 and 1 GHz at slow (at each rising clock crossing V(Q) - V(QN) swings to the wrong sign and back: three crossings a period; the case c-div2-crossings); from 1 GHz at typ and 2 GHz at slow it does (its table's input-sensitivity section, make sim, 2026-12-18); the toggle-rate search starts at 2 GHz (flow/sim/scl_lib.tcl), so the tables' rates are the top of the passing range above 2 GHz, not a claim that every lower frequency divides — not met (a latch that holds through a slow sine's long zero crossing needs a stronger hold pair, which costs speed: issue 6 sweep, cells/wsd_scl_latch/sweep.md); §4 (version 3) requires dividing at the §4 amplitude only within a cell's band (§7), which is not stated yet for wsd_scl_div2 (no prescaler)
- [target SCL toggle rate] issue 6 (config/targets.tcl): the extracted wsd_scl_div2 dividing a sine at >= 10 GHz at typ and >= 8 GHz at slow into its rated load; reached 7.93 / 7.06 GHz by §4 (version 3) on the extraction that counts each junction once (wsd_scl_latch as a divide-by-2 8.02 / 7.10 GHz; cells/<cell>/table.md, make, 2026-12-18); no point of the sizing sweep (cells/wsd_scl_latch/sweep.md, version 2 readings) reaches the targets while its swing and tail current meet theirs — not met: with I_B*R_L fixed at 0.40 V (§4) the pairs need gm/I_D near 10 /V for gain, so device capacitance per unit of current is fixed, and the stacked CML levels (clock and data high at VDD) leave the slow corner 1.08 V for three devices
- [figure SCL sizing sweep by version 3] the sizing sweep that chose the default (cells/wsd_scl_latch/sweep.md, issue 6, 2026-12-17) judged each point by the version 2 reading (one sample a period) on the hierarchical extraction that counted the master latch's junctions twice; it has not been rerun with §4 version 3's judge and the flattened extraction, so its figures and the choice of v2 rest on the old reading — not rerun (22 points, two corners each: about an hour of one core)
- [target SCL clock pair steering] issue 6: a clock pair that steers the whole tail current at the §4 clock amplitude; in the static states of the default wsd_scl_latch (schematic, op) the off side of the clock pair carries 3.2 % of the tail at typ and 7.4 % at slow (it was 9 % at typ before) — not met: its gate sits at VDD - 0.4 V and the tail node at 0.2-0.35 V, so the off device keeps about 0.45 V of V_GS; a lower clock common mode or a level shift is outside §4's bench levels
- [target SCL interdigitated pairs] issue 6: the pairs drawn interdigitated or common-centroid; the clock pair is common centroid (CK CK CKN CKN CKN CKN CK CK), the tracking and hold pairs are mirror images about the cell's centre line (each device two fingers round a shared drain), not interdigitated — not built: in one row an interdigitated or common-centroid tracking pair puts Q's and QN's drains in outer and inner regions of different size, which breaks the Q/QN capacitance match (1.1 % now); a two-row cross-quad is not drawn yet
- [view Liberty] §3, §8.5 Liberty at all three corners for the row logic cells (NLDM delay, transition, internal power, leakage, pin capacitance; the clock-to-output arcs and minimum_period of wsd_tspc_div2), figures within 1 % / 0.5 ps of regenerated, one arc per cell re-simulated within 5 % / 2 ps — not built yet (Liberty issue; the row cells are built)
- [view Verilog from Liberty] §3, §8.5 Verilog models with delays from Liberty — not built yet
- [gate routed block] §8.4 OpenSTA reads Liberty; OpenROAD places and routes a block of every row cell (taps at the template's tap_pitch_max, Metal2 tracks on the site centres as config/row_template.tcl states); merged GDS DRC and LVS; routed netlist simulated against a reference model — not built yet (routed-block issue)
- [constraints §10] back-end SDC (0.60 ns clock, 0.05 ns input transition, 5 fF load, 0.10 ns I/O delay, derates 0.95/1.05, max transition 0.15 ns, max capacitance 50 fF, max fanout 8, corner-RC pairs) and its test against the specification — not built yet
- [corner fast_1p32V_m40C] §2 fast corner — in config/limits.tcl, not simulated for the SCL cells (§4 asks their tables at typ and slow only); needed by Liberty later
- [model jitter §5] Levantino eq. (4), (7), (9), (10), quadratic stage sum, jitter-to-phase-noise relation, and its acceptance tests (paper totals within 1 dB, transient-noise agreement within 3 dB on >= 80 % of at least six sizing points with >= 400 events each, tail step vs input offset, synchroniser gain) — not built yet (jitter issue)
- [loop §6] sizing loop over I_B, R_L and pair width with power / area / L_W table, bias scaling along the chain, worst-stage pick — not built yet
- [prescaler §7] two 32/33 prescalers (with and without retiming flip-flop), NOR modulus control, CMOS back end as a routed block, /32 and /33 post-layout at slow at >= 5.8 GHz — not built yet
- [phase 2 §11] flicker term eq. (13), tail transfer function eq. (12), E-TSPC 2/3 cell, modular programmable divider chain, corner and temperature sweeps by make target — not built yet

## Faults of §9 not built
- [fault Liberty delay halved] — no Liberty yet
- [fault loop min/max swapped] — no sizing loop yet
- [fault quadratic sum in dB] — no jitter model yet
