## wsd_scl_div2: ngspice bench results

Command: `make sim CELL=wsd_scl_div2`; table written 2026-12-18 (UTC).
Netlist: `build/wsd_scl_div2/default/extract/wsd_scl_div2_pex.spice`.
Bench: VBIAS from a replica of the current path XSLAVE/MMD2 -> XSLAVE/MMC1 -> XSLAVE/MMT carrying I_B 750 uA, its gates but the tail's at the CML high level and its top drain held at the design low output level (VDD - 0.40 V at each corner) by a bounded amplifier on VBIAS, solved by an operating point at each corner (VBIAS typ_1p20V_25C 0.4398 V, slow_1p08V_125C 0.4861 V) and driven from an ideal source in every other deck; CML inputs (common mode VDD - 0.20 V, 0.20 V per side); rated load 10 fF on each of Q and QN (whetstone-div specification, §4; cells/wsd_scl_div2/cell.tcl).
Nodes joined only by capacitance, tied to ground by 1 TOhm in the typ_1p20V_25C run: a_361_8276#, a_595_8276#, a_1417_8276#, a_1651_8276#.
Nodes joined only by capacitance, tied to ground by 1 TOhm in the slow_1p08V_125C run: a_361_8276#, a_595_8276#, a_1417_8276#, a_1651_8276#.

| corner | single-ended DC swing (V) | swing limit (V) | supply current (uA) | tail current error (%) | clock-to-output, Q rising (ps) | clock-to-output, Q falling (ps) | maximum toggle rate (GHz) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 0.383 | >= 0.35 | 1516.0 | +1.1 | 64.1 | 63.8 | 7.93 |
| slow_1p08V_125C | 0.387 | >= 0.30 | 1538.7 | +2.6 | 64.4 | 64.2 | 7.06 |

Tail current error: each static state's supply current over the 2 device(s) on the bias port, against I_B (tail / I_B - 1), the larger in magnitude of the two states.

Maximum toggle rate (whetstone-div specification, §4, version 3): the highest frequency of a sine clock at which the cell itself (cells/wsd_scl_div2/stimulus.tcl) divides correctly. Sine clock at the CML levels, starting low; the outputs start in the Verilog model's state; 12 warm-up periods, then 32 counted input periods, each from a rising clock crossing (where the model's output changes) to the next; time step a 128th of the period. Divides correctly (§4, version 3): in every counted period V(Q) - V(QN) crosses zero exactly where and in the direction the Verilog model's output changes on the same circuit and clock (one crossing a period, alternating), crossings counted with a hysteresis of 10 % of the corner's DC differential value (the larger of its two static states; the band half of it each side of zero), and the amplitude, the least over the output's half-periods of the peak |V(Q) - V(QN)| within each, is at least 50 % of that DC value. Found by bisection between 2 and 40 GHz in 12 steps (resolution 9.28 MHz); the step above it failed: typ_1p20V_25C at 7.938 GHz (amplitude 49.8 % of the DC differential, below 50 %; amplitude 49.77 % of DC; 50.11 % at the rate in the table); slow_1p08V_125C at 7.065 GHz (amplitude 50.0 % of the DC differential, below 50 %; amplitude 49.97 % of DC; 50.39 % at the rate in the table). The output sampled once a period at the clock's minimum (a fixed-phase reading, reported in the results, not judged) is not the verdict.

Cross-check: each figure in the table was compared with an independent ngspice bench on the same netlist and corner (flow/sim/crosscheck_scl.tcl: settled levels of one copy per static state in a transient, mean supply current over the same windows, clock-to-output from single-event benches as the mean of the single-ended 50 % crossings of the two outputs, the maximum toggle rate by re-simulating on both sides of its bracket) and agreed within 5 % (swing), 5 % (supply current), 15 % or 3 ps, whichever is larger (clock-to-output) and 1 % (maximum toggle rate: passes at the table's rate less 1 %, fails at the failing frequency plus 1 %, the table's bracket at most 1 % wide). Its values: typ_1p20V_25C swing 0.383 V, supply 1516.0 uA, clock-to-output 61.8 / 61.9 ps, toggle rate passes at 7.849 GHz (amplitude 52.8 % of DC), fails at 8.017 GHz (46.7 %); slow_1p08V_125C swing 0.387 V, supply 1538.7 uA, clock-to-output 63.2 / 63.3 ps, toggle rate passes at 6.986 GHz (amplitude 53.3 % of DC), fails at 7.136 GHz (46.6 %).
Its toggle bench has its own deck, sources (behavioural cosine sources), time step, a VBIAS source per point, expected bits from its own pattern rather than the model, and the output starting in the other state; it judges by the same judge of §4's "divides correctly" (flow/sim/scl_lib.tcl: divide_events, divide_verdict). At the table's bracket itself (information only, not gated): typ_1p20V_25C passed at the rate in the table (50.10 %) and failed at the failing frequency (49.76 %); slow_1p08V_125C passed at the rate in the table (50.38 %) and failed at the failing frequency (49.97 %).
Its bias is its own: VBIAS where a DC sweep of the tail's gate over its copy of the replica path (top drain on a source at the design low output level) carries I_B, interpolated, and agreed with the bench's within 2 mV; the tail current error from its own supply currents agreed within 1 percentage point(s). Its values: typ_1p20V_25C VBIAS 0.4398 V, tail current error +1.07 %; slow_1p08V_125C VBIAS 0.4861 V, tail current error +2.58 %.
At typ_1p20V_25C, slow_1p08V_125C the cross-check's rise and fall delays differ by less than its tolerance, so it cannot tell the two columns apart if they were swapped.

### Input sensitivity and self-oscillation

| clock frequency (GHz) | least amplitude per side, typ_1p20V_25C (mV) | least amplitude per side, slow_1p08V_125C (mV) |
|---|---|---|
| 0.5 | does not divide at the §4 amplitude (200 mV) | does not divide at the §4 amplitude (200 mV) |
| 1 | 165.62 | does not divide at the §4 amplitude (200 mV) |
| 2 | 131.25 | 168.75 |
| 3 | 106.25 | 134.38 |
| 4 | 75.00 | 90.62 |
| 5 | 37.50 | 40.62 |
| 6 | 34.38 | 78.12 |
| 7 | 93.75 | 190.62 |
| 7.056 (maximum toggle rate, slow_1p08V_125C) | not run: above its maximum toggle rate | 200.00 |
| 7.928 (maximum toggle rate, typ_1p20V_25C) | 200.00 | not run: above its maximum toggle rate |

| corner | self-oscillation, output (GHz) | as an input frequency (GHz) | amplitude of V(Q) - V(QN) (mV) | amplitude (% of DC differential) |
|---|---|---|---|---|
| typ_1p20V_25C | 2.877 | 5.753 | 153.3 | 40.1 |
| slow_1p08V_125C | 2.725 | 5.450 | 128.8 | 33.3 |

Input sensitivity (whetstone-div specification, §4, version 3): the least sine amplitude per side at which the cell divides correctly, at the listed clock frequencies (0.5, 1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 16, 18, 20 GHz; cells/wsd_scl_div2/stimulus.tcl) up to each corner's maximum toggle rate in the table above and at that rate. Each run is the maximum toggle rate's (flow/sim/sensitivity_bench.tcl with scl_lib.tcl's judge of §4's "divides correctly", toggle_judge): the same circuit, a sine clock about the CML common mode with the amplitude per side under test, the outputs started in the Verilog model's state, 12 warm-up periods, then 32 counted periods, time step a 128th of the period; it divides correctly when in every counted period V(Q) - V(QN) crosses zero exactly where and in the direction the model's output changes (hysteresis 10 % of the corner's DC differential) and the least half-period peak of |V(Q) - V(QN)| is at least 50 % of that DC differential. Per frequency one run at the §4 amplitude of 200 mV; when it passes, a bisection in (0, 200 mV] in 6 steps (resolution 3.125 mV; the amplitude 3.125 mV below each figure failed). A frequency that fails at 200 mV is reported as not dividing at the §4 amplitude: typ_1p20V_25C at 0.5 GHz; slow_1p08V_125C at 0.5, 1 GHz. Least amplitude over the frequencies: typ_1p20V_25C 34.38 mV at 6 GHz; slow_1p08V_125C 40.62 mV at 5 GHz.

Self-oscillation: CK = CKN = the common mode (no input), the outputs started in the model's state, a transient of 120 periods of the corner's maximum toggle rate (time step a 100th of that period); the frequency from the rising zero crossings of V(Q) - V(QN) (hysteresis 5 % of the DC differential) over 16 periods after 8 warm-up periods, the amplitude the least half peak-to-peak over those periods; a run whose last quarter spans less than twice the hysteresis does not oscillate. The input frequency column is twice the output's (the clock frequency it divides to).

Plot: `build/wsd_scl_div2/default/sens/sensitivity.png` (least amplitude per side against frequency, both corners, the §4 amplitude as a line, the frequencies that do not divide at it marked on it, error bars down to the failing amplitude of each bracket; made by `make sim`, not committed).

Cross-check (flow/sim/crosscheck_sensitivity.tcl, an independent bench: its own decks with behavioural cosine sources, one circuit and bias replica per check point, time step a 100th of the period, the output starting in the other state, its own expected bits, waveform measure and DC differential): at each frequency it passed at the least amplitude plus its margin and failed at the failing amplitude less its margin, the margin 5 % or 2 mV, whichever is larger; where the table says a frequency does not divide, it failed at the §4 amplitude too. Its self-oscillation bench (CK and CKN on one node, the output starting high, single-ended crossings of Q about its own middle level over 12 periods after 6) agreed within 2 % (frequency) and 10 % (amplitude). Per corner: typ_1p20V_25C: 17 amplitude points as required, self-oscillation 2.877 GHz, 153.3 mV; slow_1p08V_125C: 16 amplitude points as required, self-oscillation 2.725 GHz, 128.8 mV.
A figure doubled or halved would fail this check at every frequency that divides. The corners swapped would fail it at 1, 2, 3, 4, 6, 7 GHz (of the frequencies both corners ran, where one of them divides); at 5 GHz the two corners' figures lie too close (within the resolution and margins) to tell a swap apart.

## wsd_scl_div2: extracted capacitance of the output pair

Command: `make caps CELL=wsd_scl_div2`.
Netlist: `build/wsd_scl_div2/default/extract/wsd_scl_div2_pex.spice` (Magic's extraction with parasitic capacitance). Magic's extraction is one netlist with one set of capacitances: the figure has no corner dependence.
Definition: the extracted capacitance of an output net is the total of the capacitors in the extracted netlist with a terminal on that net (to ground and coupling to every other net, each counted in full); device junction and gate capacitance are the kit models' and not included; mismatch = max(C_Q, C_QN) / min(C_Q, C_QN) - 1.

| C(Q) (fF) | C(QN) (fF) | mismatch (%) | target (%) | target |
|---|---|---|---|---|
| 8.666 | 8.753 | 1.00 | <= 3 | met |

Target: issue 6: the extracted capacitances of Q and QN within 3 % of each other (config/targets.tcl, scl_output_cap_mismatch_max).
Bench: flow/sim/output_caps.tcl, ngspice AC analysis at 1 GHz on the netlist's 100 capacitors alone (devices and resistors left out), 1 V AC on the output, every other net held at 0 V; C = Im(I)/(2 pi f).
Check: flow/sim/check_output_caps.tcl summed the netlist's capacitor values on each output net with its own reader (no ngspice): C(Q) 8.666 fF, C(QN) 8.753 fF, mismatch 1.00 %; the bench agreed within 0.5 % (deviations 0.000 % and 0.000 %).
