## wsd_scl_div2: ngspice bench results

Command: `make sim CELL=wsd_scl_div2`; table written 2026-12-17 (UTC).
Netlist: `build/wsd_scl_div2/default/extract/wsd_scl_div2_pex.spice`.
Bench: VBIAS from a replica of the current path XSLAVE/MMD2 -> XSLAVE/MMC1 -> XSLAVE/MMT carrying I_B 750 uA, its gates but the tail's at the CML high level and its top drain held at the design low output level (VDD - 0.40 V at each corner) by a bounded amplifier on VBIAS, solved by an operating point at each corner (VBIAS typ_1p20V_25C 0.4398 V, slow_1p08V_125C 0.4861 V) and driven from an ideal source in every other deck; CML inputs (common mode VDD - 0.20 V, 0.20 V per side); rated load 10 fF on each of Q and QN (whetstone-div specification, §4; cells/wsd_scl_div2/cell.tcl).
Nodes joined only by capacitance, tied to ground by 1 TOhm in the typ_1p20V_25C run: XMASTER/a_361_8276#, XMASTER/a_595_8276#, XSLAVE/a_361_8276#, XSLAVE/a_595_8276#.
Nodes joined only by capacitance, tied to ground by 1 TOhm in the slow_1p08V_125C run: XMASTER/a_361_8276#, XMASTER/a_595_8276#, XSLAVE/a_361_8276#, XSLAVE/a_595_8276#.

| corner | single-ended DC swing (V) | swing limit (V) | supply current (uA) | tail current error (%) | clock-to-output, Q rising (ps) | clock-to-output, Q falling (ps) | maximum toggle rate (GHz) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.383 | >= 0.35 | 1516.0 | +1.1 | 64.3 | 63.9 | 6.99 |
| slow_1p08V_125C | 0.387 | >= 0.30 | 1538.7 | +2.6 | 64.6 | 64.4 | 6.39 |

Tail current error: each static state's supply current over the 2 device(s) on the bias port, against I_B (tail / I_B - 1), the larger in magnitude of the two states.

Maximum toggle rate (whetstone-div specification, §4): the highest frequency of a sine clock at which the cell itself (cells/wsd_scl_div2/stimulus.tcl) divides correctly. Sine clock at the CML levels, starting low; the outputs start in the Verilog model's state; after 12 warm-up periods, one sample per period for 32 periods, at the clock's minimum (the middle of the output latch's hold phase); time step a 200th of the period. A frequency passes when every sampled bit equals the Verilog model's on the same circuit and clock and the least |V(Q) - V(QN)| over the samples is at least 50 % of the corner's DC differential value (the larger of its two static states). Found by bisection between 2 and 40 GHz in 12 steps (resolution 9.28 MHz); the step above it failed: typ_1p20V_25C at 7.000 GHz (amplitude 49.88 % of DC; 50.08 % at the rate in the table); slow_1p08V_125C at 6.397 GHz (amplitude 49.98 % of DC; 50.27 % at the rate in the table).

Cross-check: each figure in the table was compared with an independent ngspice bench on the same netlist and corner (flow/sim/crosscheck_scl.tcl: settled levels of one copy per static state in a transient, mean supply current over the same windows, clock-to-output from single-event benches as the mean of the single-ended 50 % crossings of the two outputs, the maximum toggle rate by re-simulating on both sides of its bracket) and agreed within 5 % (swing), 5 % (supply current), 15 % or 3 ps, whichever is larger (clock-to-output) and 1 % (maximum toggle rate: passes at the table's rate less 1 %, fails at the failing frequency plus 1 %, the table's bracket at most 1 % wide). Its values: typ_1p20V_25C swing 0.383 V, supply 1516.0 uA, clock-to-output 62.1 / 62.2 ps, toggle rate passes at 6.921 GHz (amplitude 51.6 % of DC), fails at 7.070 GHz (48.3 %); slow_1p08V_125C swing 0.387 V, supply 1538.7 uA, clock-to-output 63.5 / 63.6 ps, toggle rate passes at 6.324 GHz (amplitude 52.2 % of DC), fails at 6.461 GHz (47.9 %).
Its toggle bench has its own deck, sources (behavioural cosine sources), time step and waveform measure, a VBIAS source per point, expected bits from its own pattern rather than the model, and the output starting in the other state. At the table's bracket itself (information only, not gated): typ_1p20V_25C passed at the rate in the table (50.08 %) and failed at the failing frequency (49.87 %); slow_1p08V_125C passed at the rate in the table (50.25 %) and failed at the failing frequency (49.97 %).
Its bias is its own: VBIAS where a DC sweep of the tail's gate over its copy of the replica path (top drain on a source at the design low output level) carries I_B, interpolated, and agreed with the bench's within 2 mV; the tail current error from its own supply currents agreed within 1 percentage point(s). Its values: typ_1p20V_25C VBIAS 0.4398 V, tail current error +1.07 %; slow_1p08V_125C VBIAS 0.4861 V, tail current error +2.58 %.
At typ_1p20V_25C, slow_1p08V_125C the cross-check's rise and fall delays differ by less than its tolerance, so it cannot tell the two columns apart if they were swapped.

### Input sensitivity and self-oscillation

| clock frequency (GHz) | least amplitude per side, typ_1p20V_25C (mV) | least amplitude per side, slow_1p08V_125C (mV) |
|---|---|---|
| 0.5 | 168.75 | does not divide at the §4 amplitude (200 mV) |
| 1 | 168.75 | does not divide at the §4 amplitude (200 mV) |
| 2 | 131.25 | 168.75 |
| 3 | 103.12 | 131.25 |
| 4 | 71.88 | 87.50 |
| 5 | 37.50 | 37.50 |
| 6 | 56.25 | 121.88 |
| 6.388 (maximum toggle rate, slow_1p08V_125C) | not run: above its maximum toggle rate | 200.00 |
| 6.991 (maximum toggle rate, typ_1p20V_25C) | 200.00 | not run: above its maximum toggle rate |

| corner | self-oscillation, output (GHz) | as an input frequency (GHz) | amplitude of V(Q) - V(QN) (mV) | amplitude (% of DC differential) |
|---|---|---|---|---|
| typ_1p20V_25C | 2.817 | 5.633 | 155.0 | 40.5 |
| slow_1p08V_125C | 2.657 | 5.314 | 130.3 | 33.7 |

Input sensitivity (whetstone-div specification, §4, version 2): the least sine amplitude per side at which the cell divides correctly, at the listed clock frequencies (0.5, 1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 16, 18, 20 GHz; cells/wsd_scl_div2/stimulus.tcl) up to each corner's maximum toggle rate in the table above and at that rate. Each run is the maximum toggle rate's (flow/sim/sensitivity_bench.tcl with scl_lib.tcl's toggle rule): the same circuit, a sine clock about the CML common mode with the amplitude per side under test, the outputs started in the Verilog model's state, after 12 warm-up periods one sample per period for 32 periods at the clock's minimum, time step a 200th of the period; it divides correctly when every sampled bit equals the model's and the least |V(Q) - V(QN)| is at least 50 % of the corner's DC differential. Per frequency one run at the §4 amplitude of 200 mV; when it passes, a bisection in (0, 200 mV] in 6 steps (resolution 3.125 mV; the amplitude 3.125 mV below each figure failed). A frequency that fails at 200 mV is reported as not dividing at the §4 amplitude: typ_1p20V_25C at none; slow_1p08V_125C at 0.5, 1 GHz. Least amplitude over the frequencies: typ_1p20V_25C 37.50 mV at 5 GHz; slow_1p08V_125C 37.50 mV at 5 GHz.

Self-oscillation: CK = CKN = the common mode (no input), the outputs started in the model's state, a transient of 120 periods of the corner's maximum toggle rate (time step a 100th of that period); the frequency from the rising zero crossings of V(Q) - V(QN) (hysteresis 5 % of the DC differential) over 16 periods after 8 warm-up periods, the amplitude the least half peak-to-peak over those periods; a run whose last quarter spans less than twice the hysteresis does not oscillate. The input frequency column is twice the output's (the clock frequency it divides to).

Plot: `build/wsd_scl_div2/default/sens/sensitivity.png` (least amplitude per side against frequency, both corners, the §4 amplitude as a line, the frequencies that do not divide at it marked on it, error bars down to the failing amplitude of each bracket; made by `make sim`, not committed).

Cross-check (flow/sim/crosscheck_sensitivity.tcl, an independent bench: its own decks with behavioural cosine sources, one circuit and bias replica per check point, time step a 100th of the period, the output starting in the other state, its own expected bits, waveform measure and DC differential): at each frequency it passed at the least amplitude plus its margin and failed at the failing amplitude less its margin, the margin 5 % or 2 mV, whichever is larger; where the table says a frequency does not divide, it failed at the §4 amplitude too. Its self-oscillation bench (CK and CKN on one node, the output starting high, single-ended crossings of Q about its own middle level over 12 periods after 6) agreed within 2 % (frequency) and 10 % (amplitude). Per corner: typ_1p20V_25C: 16 amplitude points as required, self-oscillation 2.817 GHz, 155.0 mV; slow_1p08V_125C: 14 amplitude points as required, self-oscillation 2.657 GHz, 130.4 mV.
A figure doubled or halved would fail this check at every frequency that divides. The corners swapped would fail it at 0.5, 1, 2, 3, 4, 6 GHz (of the frequencies both corners ran, where one of them divides); at 5 GHz the two corners' figures lie too close (within the resolution and margins) to tell a swap apart.

## wsd_scl_div2: extracted capacitance of the output pair

Command: `make caps CELL=wsd_scl_div2`.
Netlist: `build/wsd_scl_div2/default/extract/wsd_scl_div2_pex.spice` (Magic's extraction with parasitic capacitance). Magic's extraction is one netlist with one set of capacitances: the figure has no corner dependence.
Definition: the extracted capacitance of an output net is the total of the capacitors in the extracted netlist with a terminal on that net (to ground and coupling to every other net, each counted in full); device junction and gate capacitance are the kit models' and not included; mismatch = max(C_Q, C_QN) / min(C_Q, C_QN) - 1.

| C(Q) (fF) | C(QN) (fF) | mismatch (%) | target (%) | target |
|---|---|---|---|---|
| 8.666 | 8.754 | 1.01 | <= 3 | met |

Target: issue 6: the extracted capacitances of Q and QN within 3 % of each other (config/targets.tcl, scl_output_cap_mismatch_max).
Bench: flow/sim/output_caps.tcl, ngspice AC analysis at 1 GHz on the netlist's 100 capacitors alone (devices and resistors left out), 1 V AC on the output, every other net held at 0 V; C = Im(I)/(2 pi f).
Check: flow/sim/check_output_caps.tcl summed the netlist's capacitor values on each output net with its own reader (no ngspice): C(Q) 8.666 fF, C(QN) 8.754 fF, mismatch 1.01 %; the bench agreed within 0.5 % (deviations 0.000 % and 0.000 %).
