# wsd_tielo

Row cell (whetstone-div specification, §3). Its extraction and simulation gate (§8.3): flow/sim/row_bench.tcl on Magic's extraction with parasitics of its frame (the cell between two tap cells), the substrate node joined to VSS as the taps tie it, against the Verilog model cells/wsd_tielo/wsd_tielo.v, at the corners of row_sim_corners (config/limits.tcl).

| area | width |
|---|---|
| 4.8384 um^2 (1.440 x 3.360 um, LEF SIZE) | 3 sites of 0.48 um |

## Tie bench: DC output level

The DC operating point at the corner's VDD; pass: the output within row_tie_tolerance_vdd (config/targets.tcl, the project's) of VDD of the model's level.

| corner | VDD | temperature | output | model | level | off by | allowed | verdict |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1.20 V | 25 C | LO | 0 | 0.0000 V | 0.00 mV | 12.0 mV | pass |
| slow_1p08V_125C | 1.08 V | 125 C | LO | 0 | 0.0000 V | 0.00 mV | 10.8 mV | pass |

Cross-check: every figure above was re-simulated at each corner by flow/sim/crosscheck_row.tcl, a bench of its own on the same extraction (its own decks, sources and measures: one event per deck, ngspice .meas or its own reading of a waveform; the toggle rate by its own reading of §3 at the rate less 1 % and the failing step plus 1 %), and agreed within 2 % or 0.50 ps (delays and transitions), 2 % or 1.00 ps (clock to output), 1 mV (tie level), 2 % (capacitance), 5 % (supply current).

Command: `make sim CELL=wsd_tielo`; table written 2026-12-18 (UTC).
