# wsd_tspc_div2

Row cell (whetstone-div specification, §3). Its extraction and simulation gate (§8.3): flow/sim/row_bench.tcl on Magic's extraction with parasitics of its frame (the cell between two tap cells), the substrate node joined to VSS as the taps tie it, against the Verilog model cells/wsd_tspc_div2/wsd_tspc_div2.v, at the corners of row_sim_corners (config/limits.tcl).

| area | width |
|---|---|
| 20.9664 um^2 (6.240 x 3.360 um, LEF SIZE) | 13 sites of 0.48 um |

## Divider bench: divide by 2 against the model, maximum toggle rate

Divide check: a full-swing clock (0 / VDD; linear edges of 31.00 ps 0-100 % (18.60 ps 20-80 %) at the check frequency, never longer than a quarter period); 16 periods run, then the outputs (Q) read over 17 periods more; the rated load 5 fF on each output. An output divides when it crosses VDD/2 once a period: each crossing 2 periods after the previous one of its direction, within 0.1 of a period, over the whole window (rise and fall taken apart, as their delays differ). Its phase is then taken from those crossings (their mean time after the rising clock edge, modulo the period) and it is sampled 16 times, once a period, half a period after it: midway between its transitions, however long its delay from the clock. The initial state is unknown in silicon: the model's outputs are set to the first sampled levels and every later sample must follow the model. Pass: it divides at 2.000 GHz (row_div_check_Hz, config/targets.tcl, the project's) with an amplitude (the least step between consecutive samples) of at least 50 % of VDD. Maximum toggle rate (whetstone-div specification, §3, version 3; row_toggle of config/limits.tcl): the highest clock frequency at which, in every checked clock period (16, after 16 run first; a period from one rising clock edge's 50 % point to the next), each output has exactly one 50 % crossing and reaches at least 90 % of VDD after a rise and at most 10 % after a fall before the next rising clock edge, with 10 fF on each output and clock edges of 10 % of the period (20-80 %); one crossing in every period makes the directions alternate. By bisection from 2.000 GHz (which must pass) to 12.000 GHz (which must fail) in 9 steps. The model's clock edge: the Verilog model is run with a sample just before every clock edge, rising and falling, started in the circuit's state; between each change of the model's output and the next the circuit's output crosses VDD/2 once in the model's direction, and the delay from the model's change to that crossing is the same (within 20.00 ps) at 2.000 GHz and at 1.000 GHz, which a model acting on the other clock edge cannot give (the delay would move by the change of the half period): typ_1p20V_25C: Q at 2.000 GHz 197.77 ps / 213.99 ps after a model change at a rise clock edge, Q at 1.000 GHz 197.85 ps / 214.59 ps after a model change at a rise clock edge; slow_1p08V_125C: Q at 2.000 GHz 311.33 ps / 330.22 ps after a model change at a rise clock edge, Q at 1.000 GHz 314.36 ps / 337.81 ps after a model change at a rise clock edge. Clock to output: at 2.000 GHz, from the rising clock edge's 50 % point to the output's 50 % point, for each edge of the output, taken modulo the period (a delay of a period or more would read short by whole periods).

| corner | VDD | temperature | amplitude at the check | CLK rise -> Q rise | CLK rise -> Q fall | maximum toggle rate | next step fails at | verdict |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 1.20 V | 25 C | 100.0 % of VDD | 197.77 ps | 213.99 ps | 3.758 GHz | 3.777 GHz | pass |
| slow_1p08V_125C | 1.08 V | 125 C | 100.2 % of VDD | 311.33 ps | 330.22 ps | 2.332 GHz | 2.352 GHz | pass |

Cross-check: every figure above was re-simulated at each corner by flow/sim/crosscheck_row.tcl, a bench of its own on the same extraction (its own decks, sources and measures: one event per deck, ngspice .meas or its own reading of a waveform; the toggle rate by its own reading of §3 at the rate less 1 % and the failing step plus 1 %), and agreed within 2 % or 0.50 ps (delays and transitions), 2 % or 1.00 ps (clock to output), 1 mV (tie level), 2 % (capacitance), 5 % (supply current).

Command: `make sim CELL=wsd_tspc_div2`; table written 2026-12-18 (UTC).
