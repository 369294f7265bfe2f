# wsd_decap_4

Row cell (whetstone-div specification, §3). Its extraction and simulation gate (§8.3): flow/sim/row_bench.tcl on Magic's extraction with parasitics of its frame (the cell between two tap cells), the substrate node joined to VSS as the taps tie it, against the Verilog model cells/wsd_decap_4/wsd_decap_4.v, at the corners of row_sim_corners (config/limits.tcl).

| area | width |
|---|---|
| 6.4512 um^2 (1.920 x 3.360 um, LEF SIZE) | 4 sites of 0.48 um |

## Decap bench: no DC path, capacitance

The DC supply current at the corner's VDD (pass: below row_decap_leakage_max_A, config/targets.tcl, the project's: no DC path VDD-VSS) and the capacitance VDD-VSS of the frame (the taps' rails and wells included) from AC runs (C = -Im(I(VDD)) / (2 pi f), 1 V AC) at 10 MHz and, for its fall with frequency, at 1e+03 MHz.

| corner | VDD | temperature | supply current | allowed | capacitance at 10 MHz | at 1e+03 MHz | verdict |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1.20 V | 25 C | 0.293 nA | 100 nA | 16.98 fF | 16.41 fF | pass |
| slow_1p08V_125C | 1.08 V | 125 C | 0.0765 nA | 100 nA | 16.23 fF | 15.08 fF | pass |

Cross-check: every figure above was re-simulated at each corner by flow/sim/crosscheck_row.tcl, a bench of its own on the same extraction (its own decks, sources and measures: one event per deck, ngspice .meas or its own reading of a waveform; the toggle rate by its own reading of §3 at the rate less 1 % and the failing step plus 1 %), and agreed within 2 % or 0.50 ps (delays and transitions), 2 % or 1.00 ps (clock to output), 1 mV (tie level), 2 % (capacitance), 5 % (supply current).

Command: `make sim CELL=wsd_decap_4`; table written 2026-12-18 (UTC).
