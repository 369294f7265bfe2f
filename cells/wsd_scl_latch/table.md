## wsd_scl_latch: ngspice bench results

Command: `make sim CELL=wsd_scl_latch`; table written 2026-12-18 (UTC).
Netlist: `build/wsd_scl_latch/default/extract/wsd_scl_latch_pex.spice`.
Bench: VBIAS from a replica of the current path MMD2 -> MMC1 -> MMT carrying I_B 750 uA, its gates but the tail's at the CML high level and its top drain held at the design low output level (VDD - 0.40 V at each corner) by a bounded amplifier on VBIAS, solved by an operating point at each corner (VBIAS typ_1p20V_25C 0.4398 V, slow_1p08V_125C 0.4861 V) and driven from an ideal source in every other deck; CML inputs (common mode VDD - 0.20 V, 0.20 V per side); rated load 10 fF on each of Q and QN (whetstone-div specification, §4; cells/wsd_scl_latch/cell.tcl).
Nodes joined only by capacitance, tied to ground by 1 TOhm in the typ_1p20V_25C run: a_361_8276#, a_595_8276#.
Nodes joined only by capacitance, tied to ground by 1 TOhm in the slow_1p08V_125C run: a_361_8276#, a_595_8276#.

| corner | single-ended DC swing (V) | swing limit (V) | supply current (uA) | tail current error (%) | clock-to-output, Q rising (ps) | clock-to-output, Q falling (ps) | maximum toggle rate (GHz) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.383 | >= 0.35 | 752.2 | +0.3 | 53.7 | 53.7 | 8.02 |
| slow_1p08V_125C | 0.403 | >= 0.30 | 762.5 | +1.7 | 53.7 | 53.7 | 7.10 |

Tail current error: each static state's supply current over the 1 device(s) on the bias port, against I_B (tail / I_B - 1), the larger in magnitude of the two states.

Maximum toggle rate (whetstone-div specification, §4, version 3): the highest frequency of a sine clock at which 2 copies of the cell wired as a divide-by-2 (cells/wsd_scl_latch/stimulus.tcl) divides correctly. Sine clock at the CML levels, starting low; the outputs start in the Verilog model's state; 12 warm-up periods, then 32 counted input periods, each from a rising clock crossing (where the model's output changes) to the next; time step a 128th of the period. Divides correctly (§4, version 3): in every counted period V(Q) - V(QN) crosses zero exactly where and in the direction the Verilog model's output changes on the same circuit and clock (one crossing a period, alternating), crossings counted with a hysteresis of 10 % of the corner's DC differential value (the larger of its two static states; the band half of it each side of zero), and the amplitude, the least over the output's half-periods of the peak |V(Q) - V(QN)| within each, is at least 50 % of that DC value. Found by bisection between 2 and 40 GHz in 12 steps (resolution 9.28 MHz); the step above it failed: typ_1p20V_25C at 8.030 GHz (amplitude 49.9 % of the DC differential, below 50 %; amplitude 49.92 % of DC; 50.25 % at the rate in the table); slow_1p08V_125C at 7.112 GHz (amplitude 49.8 % of the DC differential, below 50 %; amplitude 49.80 % of DC; 50.16 % at the rate in the table). The output sampled once a period at the clock's minimum (a fixed-phase reading, reported in the results, not judged) is not the verdict.

Cross-check: each figure in the table was compared with an independent ngspice bench on the same netlist and corner (flow/sim/crosscheck_scl.tcl: settled levels of one copy per static state in a transient, mean supply current over the same windows, clock-to-output from single-event benches as the mean of the single-ended 50 % crossings of the two outputs, the maximum toggle rate by re-simulating on both sides of its bracket) and agreed within 5 % (swing), 5 % (supply current), 15 % or 3 ps, whichever is larger (clock-to-output) and 1 % (maximum toggle rate: passes at the table's rate less 1 %, fails at the failing frequency plus 1 %, the table's bracket at most 1 % wide). Its values: typ_1p20V_25C swing 0.383 V, supply 752.2 uA, clock-to-output 53.6 / 53.6 ps, toggle rate passes at 7.941 GHz (amplitude 52.9 % of DC), fails at 8.111 GHz (46.9 %); slow_1p08V_125C swing 0.403 V, supply 762.6 uA, clock-to-output 53.8 / 53.9 ps, toggle rate passes at 7.032 GHz (amplitude 52.8 % of DC), fails at 7.183 GHz (46.9 %).
Its toggle bench has its own deck, sources (behavioural cosine sources), time step, a VBIAS source per point, expected bits from its own pattern rather than the model, and the output starting in the other state; it judges by the same judge of §4's "divides correctly" (flow/sim/scl_lib.tcl: divide_events, divide_verdict). At the table's bracket itself (information only, not gated): typ_1p20V_25C passed at the rate in the table (50.24 %) and failed at the failing frequency (49.91 %); slow_1p08V_125C passed at the rate in the table (50.15 %) and failed at the failing frequency (49.79 %).
Its bias is its own: VBIAS where a DC sweep of the tail's gate over its copy of the replica path (top drain on a source at the design low output level) carries I_B, interpolated, and agreed with the bench's within 2 mV; the tail current error from its own supply currents agreed within 1 percentage point(s). Its values: typ_1p20V_25C VBIAS 0.4398 V, tail current error +0.29 %; slow_1p08V_125C VBIAS 0.4861 V, tail current error +1.68 %.
At typ_1p20V_25C, slow_1p08V_125C the cross-check's rise and fall delays differ by less than its tolerance, so it cannot tell the two columns apart if they were swapped.

## wsd_scl_latch: extracted capacitance of the output pair

Command: `make caps CELL=wsd_scl_latch`.
Netlist: `build/wsd_scl_latch/default/extract/wsd_scl_latch_pex.spice` (Magic's extraction with parasitic capacitance). Magic's extraction is one netlist with one set of capacitances: the figure has no corner dependence.
Definition: the extracted capacitance of an output net is the total of the capacitors in the extracted netlist with a terminal on that net (to ground and coupling to every other net, each counted in full); device junction and gate capacitance are the kit models' and not included; mismatch = max(C_Q, C_QN) / min(C_Q, C_QN) - 1.

| C(Q) (fF) | C(QN) (fF) | mismatch (%) | target (%) | target |
|---|---|---|---|---|
| 6.930 | 7.008 | 1.14 | <= 3 | met |

Target: issue 6: the extracted capacitances of Q and QN within 3 % of each other (config/targets.tcl, scl_output_cap_mismatch_max).
Bench: flow/sim/output_caps.tcl, ngspice AC analysis at 1 GHz on the netlist's 53 capacitors alone (devices and resistors left out), 1 V AC on the output, every other net held at 0 V; C = Im(I)/(2 pi f).
Check: flow/sim/check_output_caps.tcl summed the netlist's capacitor values on each output net with its own reader (no ngspice): C(Q) 6.930 fF, C(QN) 7.008 fF, mismatch 1.14 %; the bench agreed within 0.5 % (deviations 0.000 % and 0.000 %).
