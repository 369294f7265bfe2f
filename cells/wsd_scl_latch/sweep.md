## wsd_scl_latch sizing sweep (issue 6)

Command: `bash flow/sweep/scl_sweep.sh wsd_scl_div2 cells/wsd_scl_latch/sweep_points.txt DIR 4` (DIR a scratch folder outside the clone), run 2026-12-17 on this commit's generator and benches. Each point rebuilds and extracts wsd_scl_div2 (two latches at the point's sizing, `make pex CELL=wsd_scl_div2 CELL_PARAMS=...`) and runs the SCL bench (flow/sim/scl_bench.tcl) at typ and slow: VBIAS from the replica path, the static states, the timed sequence against the Verilog model (the hold check) and the toggle rate of a sine clock by bisection between 2 and 34 GHz in 9 steps (74 MHz; the tables use 12). The tail current error is the divider's supply current over its two tails against I_B; the targets are config/targets.tcl's (swing at least 0.38 V at typ and 0.33 V at slow, tail error within 3 %, toggle rate 10 GHz at typ and 8 GHz at slow).

| point | I_B (uA) | pair_w | latch_w | clk_w | tail_w/l | rl_l | latch (um) | area (um^2) | toggle typ / slow (GHz) | swing typ / slow (V) | tail error typ / slow (%) | swing and tail targets |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| t1 | 300 | 4 | 6 | 6 | 16/0.5 | 2.3 | 5.28 x 23.52 | 124.2 | 6.12 / 5.50 | 0.379 / 0.402 | +1.0 / +4.8 | swing missed tail missed |
| t2 | 450 | 6 | 9 | 12 | 24/0.5 | 1.44 | 5.28 x 30.24 | 159.7 | 6.56 / 5.88 | 0.384 / 0.405 | +1.0 / +3.9 | tail missed |
| t3 | 600 | 8 | 12 | 12 | 32/0.5 | 1.01 | 5.28 x 33.60 | 177.4 | 7.00 / 6.31 | 0.381 / 0.397 | +0.9 / +4.3 | tail missed |
| t4 | 600 | 10 | 12 | 16 | 32/0.5 | 1.01 | 5.28 x 33.60 | 177.4 | 6.81 / 6.19 | 0.381 / 0.385 | +0.3 / +0.8 | met |
| t5 | 750 | 10 | 15 | 20 | 40/0.5 | 0.74 | 5.28 x 40.32 | 212.9 | 7.06 / 6.38 | 0.381 / 0.392 | +0.9 / +3.7 | tail missed |
| t6 | 900 | 12 | 18 | 24 | 48/0.5 | 0.58 | 5.28 x 43.68 | 230.6 | 7.19 / 6.50 | 0.386 / 0.392 | +0.9 / +3.5 | tail missed |
| t7 | 600 | 8 | 12 | 16 | 24/0.5 | 1.01 | 5.28 x 30.24 | 159.7 | 6.81 / 6.19 | 0.385 / 0.404 | +0.9 / +4.3 | tail missed |
| t8 | 600 | 10 | 10 | 16 | 24/0.5 | 1.01 | 5.28 x 30.24 | 159.7 | 7.38 / fails at 2 GHz | 0.368 / fails at 2 GHz | -0.1 / - | does not divide at slow |
| u2 | 750 | 10 | 15 | 25 | 40/0.5 | 0.74 | 5.28 x 40.32 | 212.9 | 7.00 / 6.38 | 0.382 / 0.391 | +1.0 / +3.3 | tail missed |
| u3 | 750 | 8 | 14 | 20 | 40/0.5 | 0.74 | 5.28 x 36.96 | 195.1 | 7.38 / 6.69 | 0.382 / 0.400 | +1.6 / +8.3 | tail missed |
| u4 | 750 | 12 | 16 | 20 | 40/0.5 | 0.74 | 5.28 x 40.32 | 212.9 | 6.75 / 6.12 | 0.380 / 0.388 | +0.6 / +1.7 | met |
| u6 | 750 | 10 | 15 | 20 | 32/0.3 | 0.74 | 5.28 x 36.96 | 195.1 | 7.06 / 6.44 | 0.382 / 0.389 | +1.2 / +3.2 | tail missed |
| u7 | 1000 | 13 | 20 | 26 | 52/0.5 | 0.5 | 5.28 x 47.04 | 248.4 | 7.25 / 6.62 | 0.389 / 0.395 | +1.0 / +3.9 | tail missed |
| u8 | 750 | 10 | 13 | 20 | 40/0.5 | 0.74 | 5.28 x 36.96 | 195.1 | 7.56 / fails at 2 GHz | 0.371 / fails at 2 GHz | +0.6 / - | does not divide at slow |
| v1 | 750 | 12 | 16 | 20 | 40/0.5 | 0.74 | 5.28 x 40.32 | 212.9 | 6.75 / 6.12 | 0.380 / 0.388 | +0.6 / +1.7 | met |
| v2 (default) | 750 | 10 | 15 | 25 | 60/0.5 | 0.74 | 5.28 x 43.68 | 230.6 | 6.94 / 6.38 | 0.383 / 0.387 | +1.1 / +2.6 | met |
| v3 | 750 | 12 | 18 | 24 | 60/0.5 | 0.74 | 5.28 x 47.04 | 248.4 | 6.31 / 5.75 | 0.386 / 0.400 | +0.9 / +1.8 | met |
| v4 | 750 | 11 | 16 | 24 | 40/0.5 | 0.74 | 5.28 x 40.32 | 212.9 | 6.75 / 6.12 | 0.383 / 0.395 | +0.8 / +2.5 | met |
| v5 | 750 | 10 | 15 | 28 | 60/0.5 | 0.78 | 5.28 x 47.04 | 248.4 | 6.81 / 6.25 | 0.399 / 0.403 | +1.0 / +2.3 | met |
| v6 | 750 | 11 | 16 | 25 | 60/0.5 | 0.78 | 5.28 x 47.04 | 248.4 | 6.62 / 6.06 | 0.399 / 0.408 | +0.9 / +1.8 | met |
| v7 | 750 | 10 | 15 | 25 | 60/0.5 | 0.78 | 5.28 x 43.68 | 230.6 | 6.88 / 6.31 | 0.398 / 0.404 | +1.0 / +2.4 | met |
| v8 | 900 | 12 | 18 | 30 | 72/0.5 | 0.62 | 5.28 x 50.40 | 266.1 | 6.94 / 6.38 | 0.406 / 0.408 | +1.0 / +2.3 | met |

Choice: v2, I_B = 750 uA per latch (0.9 mW per latch at typ), the fastest point at slow whose swing and tail current meet their targets at both corners (ties at 6.38 GHz broken by the lower current: v8 needs 900 uA). t4 is the low-power alternative (600 uA, 177 um^2, 6.19 GHz at slow). No point reaches the toggle-rate targets of 10 GHz at typ and 8 GHz at slow; they stay on the unmet list.

Trade-offs read from the table:
- The tail current error grows at slow as the tracking pair narrows (t3, u3: +4.3 and +8.3 %): at slow its V_GS at full current takes 0.8 V of the 1.08 V supply, the tail's drain falls to about 0.17 V, at the edge of saturation, and the off side of the clock pair (gate at VDD - 0.4 V) still conducts. A replica path that also copies the off clock device was tried on the schematic and moved the error by 1 point only. A wider tracking pair (10-12 um at 750 uA) keeps the error within 3 % at the cost of its capacitance on the other latch's outputs.
- The hold pair must stay about 1.5 times the tracking pair: at 1.0 (t8) and 1.3 (u8) the two-latch ring decays to the balanced state at slow (it no longer divides a 2 GHz sine).
- I_B beyond 750 uA buys little (t6, u7, v8): with I_B*R_L held at 0.40 V (§4) the device widths scale with I_B, so their capacitance per unit of current is fixed and only the 10 fF rated load and the wiring are amortised.
- The wiring is small and symmetric: at t3, 7.5 fF on each of Q and QN per latch after the ntrk bus moved from Metal2 to Metal3 (9.0 fF before, 3.7 fF of it coupling to ntrk); the rate hardly moved (5.56 to 5.62 GHz at slow in a run with the diode-connected bias).

Area: the issue 5 layout was 7.93 x 17.71 um (140.4 um^2) at 300 uA; this generator draws the same sizing (t1) in 5.28 x 23.52 um (124.2 um^2, 12 % less), whole multiples of the 0.48 um SITE and the 3.36 um row. The chosen sizing takes 5.28 x 43.68 um (230.6 um^2) for 2.5 times the current.
