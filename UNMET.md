# Unmet list

Every cell, row, gate, figure and fault of the whetstone-div specification
(version 1) that is not built or not met yet, each with its reason. CI prints
this file. It is empty only when all are built and met; no release is cut
while it holds a row. One line per item: `- [ID] what — why`.
The only cell built so far is wsd_scl_latch (issue 2).

## Cells not built
- [cell wsd_scl_div2] §4 master/slave divide-by-2 — not built yet (after the latch, next issues)
- [cell wsd_scl_dff] §4 retiming flip-flop — not built yet
- [cell wsd_cml2cmos] §4 CML-to-CMOS converter (>= 90 % / <= 10 % of VDD at rated frequency) — not built yet
- [cell wsd_scl_div23] §4 2/3 cell with modulus gating — not built yet
- [cell wsd_scl_bias] §4 bias cell and its stated DC test — not built yet; the latch's benches bias VBIAS with a diode-connected replica of the tail instead
- [row template] §3 dense row template (3.36 um rows, SITE wsd_site 0.48 x 3.36 um, rails, NWell/pSD edges, tap spacing) — not built yet
- [cell wsd_tap] §3 — not built yet
- [cell wsd_tiehi] §3 — not built yet
- [cell wsd_tielo] §3 — not built yet
- [cell wsd_fill_1] §3 — not built yet
- [cell wsd_fill_2] §3 — not built yet
- [cell wsd_fill_4] §3 — not built yet
- [cell wsd_fill_8] §3 — not built yet
- [cell wsd_decap_4] §3 — not built yet
- [cell wsd_decap_8] §3 — not built yet
- [cell wsd_inv_1] §3 — not built yet
- [cell wsd_inv_2] §3 — not built yet
- [cell wsd_inv_4] §3 — not built yet
- [cell wsd_buf_2] §3 — not built yet
- [cell wsd_buf_4] §3 — not built yet
- [cell wsd_and2_1] §3 — not built yet
- [cell wsd_tspc_div2] §3 true-single-phase-clock divide-by-2, and its comparison with the kit's reset flip-flop wired as a toggle (§7) — not built yet

## Figures and views not built or not met
- [figure wsd_scl_latch clock-to-Q edge order] the independent bench (flow/sim/crosscheck_latch.tcl) re-measures every figure of the table, but the Q-rising and Q-falling delays of this symmetric cell differ by about 0.3 ps, less than its tolerance, so a swap of those two columns would not be caught — listed until a bench can tell them apart
- [view Liberty] §3, §8.5 Liberty at all three corners for row cells, figures within 1 % / 0.5 ps of regenerated, one arc per cell re-simulated within 5 % / 2 ps — not built yet (no row cells)
- [view Verilog from Liberty] §3, §8.5 Verilog models with delays from Liberty — not built yet
- [gate routed block] §8.4 OpenSTA reads Liberty; OpenROAD places and routes a block of every row cell; merged GDS DRC and LVS — not built yet
- [constraints §10] back-end SDC (0.60 ns clock, 0.05 ns input transition, 5 fF load, 0.10 ns I/O delay, derates 0.95/1.05, max transition 0.15 ns, max capacitance 50 fF, max fanout 8, corner-RC pairs) and its test against the specification — not built yet
- [corner fast_1p32V_m40C] §2 fast corner — in config/limits.tcl, not simulated for the latch (§4 asks its table at typ and slow only); needed by Liberty later
- [model jitter §5] Levantino eq. (4), (7), (9), (10), quadratic stage sum, jitter-to-phase-noise relation, and its acceptance tests (paper totals within 1 dB, transient-noise agreement within 3 dB on >= 80 % of loop points, tail tone vs input offset, synchroniser gain) — not built yet (next issue)
- [loop §6] sizing loop over I_B, R_L and pair width with power / area / L_W table, bias scaling along the chain, worst-stage pick — not built yet
- [prescaler §7] two 32/33 prescalers (with and without retiming flip-flop), NOR modulus control, CMOS back end as a routed block, /32 and /33 post-layout at slow at >= 5.8 GHz — not built yet
- [phase 2 §11] flicker term eq. (13), tail transfer function eq. (12), E-TSPC 2/3 cell, modular programmable divider chain, corner and temperature sweeps by make target — not built yet

## Faults of §9 not built
- [fault Liberty delay halved] — no Liberty yet
- [fault tspc D/clock swapped] — no wsd_tspc_div2 yet
- [fault loop min/max swapped] — no sizing loop yet
- [fault quadratic sum in dB] — no jitter model yet

## Finds in files this project cannot change
- [find toolchain-facts netgen pass rule] shared/notes/toolchain-facts.md says to pass netgen on `Final result: Circuits match uniquely.` with no `Property errors were found`. With the positional wrapper that the port-order check needs, a W just past tolerance shows only as "Netlists match uniquely with property errors." and "The following cells had property errors:", and the final line still says "Circuits match uniquely." (netgen 1.5.321, measured by tests/gates.test and tests/faults.test). flow/lvs/check_netgen.tcl requires every per-cell line to be exactly "Netlists match uniquely."; the note should say so.
- [find toolchain-facts netgen CDL] the same notes give the KLayout CDL form (M- and R-prefixed devices) without saying that netgen reads `MMD1 ... sg13_lv_nmos` as its own transistor class, not the kit's subcircuit that Magic's extraction names, and refuses a `.cdl` file that starts with `.SUBCKT`; flow/lvs/netgen_prepare.tcl converts a copy (X calls, `.spice` name) in the run folder.
