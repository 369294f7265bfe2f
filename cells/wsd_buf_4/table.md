# wsd_buf_4

Row cell (whetstone-div specification, §3). Its extraction and simulation gate (§8.3): flow/sim/row_bench.tcl on Magic's extraction with parasitics of its frame (the cell between two tap cells), the substrate node joined to VSS as the taps tie it, against the Verilog model cells/wsd_buf_4/wsd_buf_4.v, at the corners of row_sim_corners (config/limits.tcl).

| area | width |
|---|---|
| 12.9024 um^2 (3.840 x 3.360 um, LEF SIZE) | 8 sites of 0.48 um |

## Logic bench: every input state against the model

Inputs A at 0 / VDD with 18.60 ps edges (20-80 %), each state held 500.00 ps and sampled 20.00 ps before the next change; the rated load 5 fF on each output (X). Pass: every sample within row_level_tolerance_vdd (config/targets.tcl, the project's) of VDD of the model's level.

| corner | VDD | temperature | states sampled | worst sample error | allowed | verdict |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1.20 V | 25 C | 3 | 0.0 mV | 120 mV | pass |
| slow_1p08V_125C | 1.08 V | 125 C | 3 | 0.0 mV | 108 mV | pass |

Delays (input 50 % to output 50 %) and output transitions (20-80 %) at the rated load; a range gives the least and greatest over the other inputs' states.

| corner | arc | delay | output transition |
|---|---|---|---|
| typ_1p20V_25C | A -> X rise | 54.07 ps | 17.34 ps |
| typ_1p20V_25C | A -> X fall | 61.61 ps | 17.96 ps |
| slow_1p08V_125C | A -> X rise | 82.38 ps | 27.00 ps |
| slow_1p08V_125C | A -> X fall | 92.10 ps | 28.24 ps |

Cross-check: every figure above was re-simulated at each corner by flow/sim/crosscheck_row.tcl, a bench of its own on the same extraction (its own decks, sources and measures: one event per deck, ngspice .meas or its own reading of a waveform; the toggle rate by its own reading of §3 at the rate less 1 % and the failing step plus 1 %), and agreed within 2 % or 0.50 ps (delays and transitions), 2 % or 1.00 ps (clock to output), 1 mV (tie level), 2 % (capacitance), 5 % (supply current).

Command: `make sim CELL=wsd_buf_4`; table written 2026-12-18 (UTC).
