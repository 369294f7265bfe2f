## wsd_scl_div2: ngspice bench results

Command: `make sim CELL=wsd_scl_div2`; table written 2026-12-17 (UTC).
Netlist: `build/wsd_scl_div2/default/extract/wsd_scl_div2_pex.spice`.
Bench: tail bias 300 uA into a diode-connected replica of the tail; CML inputs (common mode VDD - 0.20 V, 0.20 V per side); rated load 10 fF on each of Q and QN (whetstone-div specification, §4; cells/wsd_scl_div2/cell.tcl).
Nodes joined only by capacitance, tied to ground by 1 TOhm in the typ_1p20V_25C run: XMASTER/a_931_2806#, XMASTER/a_1251_2806#, XSLAVE/a_931_2806#, XSLAVE/a_1251_2806#.
Nodes joined only by capacitance, tied to ground by 1 TOhm in the slow_1p08V_125C run: XMASTER/a_931_2806#, XMASTER/a_1251_2806#, XSLAVE/a_931_2806#, XSLAVE/a_1251_2806#.

| corner | single-ended DC swing (V) | swing limit (V) | supply current (uA) | clock-to-output, Q rising (ps) | clock-to-output, Q falling (ps) | maximum toggle rate (GHz) |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.359 | >= 0.35 | 566.0 | 69.6 | 69.6 | 5.91 |
| slow_1p08V_125C | 0.338 | >= 0.30 | 505.0 | 76.5 | 76.3 | 4.87 |

Maximum toggle rate (whetstone-div specification, §4): the highest frequency of a sine clock at which the cell itself (cells/wsd_scl_div2/stimulus.tcl) divides correctly. Sine clock at the CML levels, starting low; the outputs start in the Verilog model's state; after 12 warm-up periods, one sample per period for 32 periods, at the clock's minimum (the middle of the output latch's hold phase); time step a 200th of the period. A frequency passes when every sampled bit equals the Verilog model's on the same circuit and clock and the least |V(Q) - V(QN)| over the samples is at least 50 % of the corner's DC differential value (the larger of its two static states). Found by bisection between 2 and 40 GHz in 12 steps (resolution 9.28 MHz); the step above it failed: typ_1p20V_25C at 5.915 GHz (amplitude 49.84 % of DC; 50.07 % at the rate in the table); slow_1p08V_125C at 4.876 GHz (amplitude 49.92 % of DC; 50.23 % at the rate in the table).

Cross-check: each figure in the table was compared with an independent ngspice bench on the same netlist and corner (flow/sim/crosscheck_scl.tcl: settled levels of one copy per static state in a transient, mean supply current over the same windows, clock-to-output from single-event benches as the mean of the single-ended 50 % crossings of the two outputs, the maximum toggle rate by re-simulating on both sides of its bracket) and agreed within 5 % (swing), 5 % (supply current), 15 % or 3 ps, whichever is larger (clock-to-output) and 1 % (maximum toggle rate: passes at the table's rate less 1 %, fails at the failing frequency plus 1 %, the table's bracket at most 1 % wide). Its values: typ_1p20V_25C swing 0.359 V, supply 566.0 uA, clock-to-output 67.4 / 67.9 ps, toggle rate passes at 5.847 GHz (amplitude 51.5 % of DC), fails at 5.974 GHz (48.4 %); slow_1p08V_125C swing 0.338 V, supply 505.0 uA, clock-to-output 74.9 / 75.4 ps, toggle rate passes at 4.818 GHz (amplitude 51.8 % of DC), fails at 4.925 GHz (48.2 %).
Its toggle bench has its own deck, sources (behavioural cosine sources), time step and waveform measure, one bias replica per point, expected bits from its own pattern rather than the model, and the output starting in the other state. At the table's bracket itself (information only, not gated): typ_1p20V_25C passed at the rate in the table (50.06 %) and failed at the failing frequency (49.84 %); slow_1p08V_125C passed at the rate in the table (50.22 %) and failed at the failing frequency (49.91 %).
At typ_1p20V_25C, slow_1p08V_125C the cross-check's rise and fall delays differ by less than its tolerance, so it cannot tell the two columns apart if they were swapped.

### Input sensitivity and self-oscillation

| clock frequency (GHz) | least amplitude per side, typ_1p20V_25C (mV) | least amplitude per side, slow_1p08V_125C (mV) |
|---|---|---|
| 0.5 | does not divide at the §4 amplitude (200 mV) | does not divide at the §4 amplitude (200 mV) |
| 1 | 156.25 | 187.50 |
| 2 | 118.75 | 140.62 |
| 3 | 84.38 | 96.88 |
| 4 | 50.00 | 87.50 |
| 4.867 (maximum toggle rate, slow_1p08V_125C) | not run: above its maximum toggle rate | 200.00 |
| 5 | 68.75 | not run: above its maximum toggle rate |
| 5.906 (maximum toggle rate, typ_1p20V_25C) | 200.00 | not run: above its maximum toggle rate |

| corner | self-oscillation, output (GHz) | as an input frequency (GHz) | amplitude of V(Q) - V(QN) (mV) | amplitude (% of DC differential) |
|---|---|---|---|---|
| typ_1p20V_25C | 2.372 | 4.743 | 90.1 | 25.1 |
| slow_1p08V_125C | does not oscillate | - | - | - |

Input sensitivity (whetstone-div specification, §4, version 2): the least sine amplitude per side at which the cell divides correctly, at the listed clock frequencies (0.5, 1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 16, 18, 20 GHz; cells/wsd_scl_div2/stimulus.tcl) up to each corner's maximum toggle rate in the table above and at that rate. Each run is the maximum toggle rate's (flow/sim/sensitivity_bench.tcl with scl_lib.tcl's toggle rule): the same circuit, a sine clock about the CML common mode with the amplitude per side under test, the outputs started in the Verilog model's state, after 12 warm-up periods one sample per period for 32 periods at the clock's minimum, time step a 200th of the period; it divides correctly when every sampled bit equals the model's and the least |V(Q) - V(QN)| is at least 50 % of the corner's DC differential. Per frequency one run at the §4 amplitude of 200 mV; when it passes, a bisection in (0, 200 mV] in 6 steps (resolution 3.125 mV; the amplitude 3.125 mV below each figure failed). A frequency that fails at 200 mV is reported as not dividing at the §4 amplitude: typ_1p20V_25C at 0.5 GHz; slow_1p08V_125C at 0.5 GHz. Least amplitude over the frequencies: typ_1p20V_25C 50.00 mV at 4 GHz; slow_1p08V_125C 87.50 mV at 4 GHz.

Self-oscillation: CK = CKN = the common mode (no input), the outputs started in the model's state, a transient of 120 periods of the corner's maximum toggle rate (time step a 100th of that period); the frequency from the rising zero crossings of V(Q) - V(QN) (hysteresis 5 % of the DC differential) over 16 periods after 8 warm-up periods, the amplitude the least half peak-to-peak over those periods; a run whose last quarter spans less than twice the hysteresis does not oscillate. The input frequency column is twice the output's (the clock frequency it divides to).

Plot: `build/wsd_scl_div2/default/sens/sensitivity.png` (least amplitude per side against frequency, both corners, the §4 amplitude as a line, the frequencies that do not divide at it marked on it, error bars down to the failing amplitude of each bracket; made by `make sim`, not committed).

Cross-check (flow/sim/crosscheck_sensitivity.tcl, an independent bench: its own decks with behavioural cosine sources, one circuit and bias replica per check point, time step a 100th of the period, the output starting in the other state, its own expected bits, waveform measure and DC differential): at each frequency it passed at the least amplitude plus its margin and failed at the failing amplitude less its margin, the margin 5 % or 2 mV, whichever is larger; where the table says a frequency does not divide, it failed at the §4 amplitude too. Its self-oscillation bench (CK and CKN on one node, the output starting high, single-ended crossings of Q about its own middle level over 12 periods after 6) agreed within 2 % (frequency) and 10 % (amplitude). Per corner: typ_1p20V_25C: 13 amplitude points as required, self-oscillation 2.372 GHz, 90.1 mV; slow_1p08V_125C: 11 amplitude points as required, does not oscillate.
A figure doubled or halved would fail this check at every frequency that divides. The corners swapped would fail it at 1, 2, 3, 4 GHz (of the frequencies both corners ran, where one of them divides).
