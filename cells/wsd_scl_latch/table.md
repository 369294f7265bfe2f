## wsd_scl_latch: ngspice bench results

Command: `make sim CELL=wsd_scl_latch`; table written 2026-12-17 (UTC).
Netlist: `build/wsd_scl_latch/extract/wsd_scl_latch_pex.spice`.
Bench: tail bias 300 uA into a diode-connected replica of the tail; CML inputs (common mode VDD - 0.20 V, 0.20 V per side); load 10 fF on each of Q and QN (whetstone-div specification, §4).
Nodes joined only by capacitance, tied to VSS by 1 TOhm in the typ_1p20V_25C run: a_931_2806#, a_1251_2806#.
Nodes joined only by capacitance, tied to VSS by 1 TOhm in the slow_1p08V_125C run: a_931_2806#, a_1251_2806#.

| corner | single-ended DC swing (V) | swing limit (V) | supply current (uA) | clock-to-Q, Q rising (ps) | clock-to-Q, Q falling (ps) |
|---|---|---|---|---|---|
| typ_1p20V_25C | 0.363 | >= 0.35 | 280.7 | 59.0 | 59.4 |
| slow_1p08V_125C | 0.348 | >= 0.30 | 247.7 | 64.0 | 64.4 |

Cross-check: each figure in the table was compared with an independent ngspice bench on the same netlist and corner (flow/sim/crosscheck_latch.tcl: settled levels at the end of long static phases of a transient, mean supply current over those phases, clock-to-Q from single-event benches as the mean of the single-ended 50 % crossings of Q and QN) and agreed within 5 % (swing), 5 % (supply current) and 15 % or 3 ps, whichever is larger (clock-to-Q). Its values: typ_1p20V_25C swing 0.363 V, supply 280.7 uA, clock-to-Q 58.4 / 58.8 ps; slow_1p08V_125C swing 0.348 V, supply 247.7 uA, clock-to-Q 63.5 / 63.9 ps.
At typ_1p20V_25C, slow_1p08V_125C the cross-check's rise and fall delays differ by less than its tolerance, so it cannot tell the two columns apart if they were swapped.
