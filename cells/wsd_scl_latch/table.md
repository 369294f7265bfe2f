## wsd_scl_latch: ngspice bench results

Command: `make sim CELL=wsd_scl_latch`; table written 2026-12-17 (UTC).
Netlist: `build/wsd_scl_latch/extract/wsd_scl_latch_pex.spice`.
Bench: tail bias 300 uA into a diode-connected replica of the tail; CML inputs (common mode VDD - 0.20 V, 0.20 V per side); load 10 fF on each of Q and QN (whetstone-div specification, §4).
Nodes joined only by capacitance, tied to VSS by 1 TOhm in the typ_1p20V_25C run: a_931_2806#, a_1251_2806#.
Nodes joined only by capacitance, tied to VSS by 1 TOhm in the slow_1p08V_125C run: a_931_2806#, a_1251_2806#.

| corner | single-ended DC swing (V) | swing limit (V) | supply current (uA) | clock-to-Q, Q rising (ps) | clock-to-Q, Q falling (ps) | maximum toggle rate (GHz) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.363 | >= 0.35 | 280.7 | 59.0 | 59.4 | 10.12 |
| slow_1p08V_125C | 0.348 | >= 0.30 | 247.7 | 64.0 | 64.4 | 9.36 |

Maximum toggle rate (whetstone-div specification, §4): the highest clock frequency at which the latch follows correctly. Clock at f, D alternating every clock period (changing in the middle of the hold phase), CML trapezoid inputs with linear edges of 0.1 of the period; after 12 warm-up periods, one sample per period for 16 periods, 0.11 periods before each rising clock crossing (the end of the hold phase, where a following latch takes the output). A frequency passes when every sampled bit equals the Verilog model's on the same stimulus and the least |V(Q) - V(QN)| over the samples is at least 50 % of the corner's DC differential value (the larger of its two static transparent states). Found by bisection between 1 and 40 GHz in 12 steps (resolution 9.52 MHz); the step above it failed: typ_1p20V_25C at 10.131 GHz (amplitude 49.98 % of DC; 50.03 % at the rate in the table); slow_1p08V_125C at 9.369 GHz (amplitude 49.97 % of DC; 50.02 % at the rate in the table).

Cross-check: each figure in the table was compared with an independent ngspice bench on the same netlist and corner (flow/sim/crosscheck_latch.tcl: settled levels at the end of long static phases of a transient, mean supply current over those phases, clock-to-Q from single-event benches as the mean of the single-ended 50 % crossings of Q and QN, the maximum toggle rate by re-simulating on both sides of its bracket) and agreed within 5 % (swing), 5 % (supply current), 15 % or 3 ps, whichever is larger (clock-to-Q) and 1 % (maximum toggle rate: passes at the table's rate less 1 %, fails at the failing frequency plus 1 %, the table's bracket at most 1 % wide). Its values: typ_1p20V_25C swing 0.363 V, supply 280.7 uA, clock-to-Q 58.4 / 58.8 ps, toggle rate passes at 10.020 GHz (amplitude 50.6 % of DC), fails at 10.232 GHz (49.5 %); slow_1p08V_125C swing 0.348 V, supply 247.7 uA, clock-to-Q 63.5 / 63.9 ps, toggle rate passes at 9.266 GHz (amplitude 50.5 % of DC), fails at 9.463 GHz (49.5 %).
Its toggle bench has its own deck, sources, time step and waveform measure, one bias replica per cell, expected bits from its own pattern rather than the model, and D in the other phase (low in the first period, so Q starts low). At the table's bracket itself (information only, not gated): typ_1p20V_25C passed at the rate in the table (50.05 %) and failed at the failing frequency (49.99 %); slow_1p08V_125C passed at the rate in the table (50.04 %) and failed at the failing frequency (49.98 %).
At typ_1p20V_25C, slow_1p08V_125C the cross-check's rise and fall delays differ by less than its tolerance, so it cannot tell the two columns apart if they were swapped.
