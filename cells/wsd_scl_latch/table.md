## wsd_scl_latch: ngspice bench results

Command: `make sim CELL=wsd_scl_latch`; table written 2026-12-17 (UTC).
Netlist: `build/wsd_scl_latch/default/extract/wsd_scl_latch_pex.spice`.
Bench: tail bias 300 uA into a diode-connected replica of the tail; CML inputs (common mode VDD - 0.20 V, 0.20 V per side); rated load 10 fF on each of Q and QN (whetstone-div specification, §4; cells/wsd_scl_latch/cell.tcl).
Nodes joined only by capacitance, tied to ground by 1 TOhm in the typ_1p20V_25C run: a_931_2806#, a_1251_2806#.
Nodes joined only by capacitance, tied to ground by 1 TOhm in the slow_1p08V_125C run: a_931_2806#, a_1251_2806#.

| corner | single-ended DC swing (V) | swing limit (V) | supply current (uA) | clock-to-output, Q rising (ps) | clock-to-output, Q falling (ps) | maximum toggle rate (GHz) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.363 | >= 0.35 | 280.7 | 59.0 | 59.4 | 6.18 |
| slow_1p08V_125C | 0.348 | >= 0.30 | 247.7 | 64.0 | 64.4 | 5.09 |

Maximum toggle rate (whetstone-div specification, §4): the highest frequency of a sine clock at which 2 copies of the cell wired as a divide-by-2 (cells/wsd_scl_latch/stimulus.tcl) divides correctly. Sine clock at the CML levels, starting low; the outputs start in the Verilog model's state; after 12 warm-up periods, one sample per period for 32 periods, at the clock's minimum (the middle of the output latch's hold phase); time step a 200th of the period. A frequency passes when every sampled bit equals the Verilog model's on the same circuit and clock and the least |V(Q) - V(QN)| over the samples is at least 50 % of the corner's DC differential value (the larger of its two static states). Found by bisection between 2 and 40 GHz in 12 steps (resolution 9.28 MHz); the step above it failed: typ_1p20V_25C at 6.193 GHz (amplitude 49.83 % of DC; 50.03 % at the rate in the table); slow_1p08V_125C at 5.099 GHz (amplitude 49.92 % of DC; 50.18 % at the rate in the table).

Cross-check: each figure in the table was compared with an independent ngspice bench on the same netlist and corner (flow/sim/crosscheck_scl.tcl: settled levels of one copy per static state in a transient, mean supply current over the same windows, clock-to-output from single-event benches as the mean of the single-ended 50 % crossings of the two outputs, the maximum toggle rate by re-simulating on both sides of its bracket) and agreed within 5 % (swing), 5 % (supply current), 15 % or 3 ps, whichever is larger (clock-to-output) and 1 % (maximum toggle rate: passes at the table's rate less 1 %, fails at the failing frequency plus 1 %, the table's bracket at most 1 % wide). Its values: typ_1p20V_25C swing 0.363 V, supply 280.7 uA, clock-to-output 58.4 / 58.8 ps, toggle rate passes at 6.122 GHz (amplitude 51.3 % of DC), fails at 6.255 GHz (48.5 %); slow_1p08V_125C swing 0.348 V, supply 247.7 uA, clock-to-output 63.5 / 63.9 ps, toggle rate passes at 5.038 GHz (amplitude 51.6 % of DC), fails at 5.150 GHz (48.5 %).
Its toggle bench has its own deck, sources (behavioural cosine sources), time step and waveform measure, one bias replica per point, expected bits from its own pattern rather than the model, and the output starting in the other state. At the table's bracket itself (information only, not gated): typ_1p20V_25C passed at the rate in the table (50.03 %) and failed at the failing frequency (49.83 %); slow_1p08V_125C passed at the rate in the table (50.18 %) and failed at the failing frequency (49.92 %).
At typ_1p20V_25C, slow_1p08V_125C the cross-check's rise and fall delays differ by less than its tolerance, so it cannot tell the two columns apart if they were swapped.
