## wsd_scl_latch sizing sweep (issue 6)

Command: `bash flow/sweep/scl_sweep.sh wsd_scl_div2 cells/wsd_scl_latch/sweep_points.txt <rundir> 4`, run 2026-12-17 on the layout of this commit's generator (mirror-symmetric rows, ntrk on Metal3). Each point rebuilds and extracts wsd_scl_div2 (two latches at the point's sizing, `make pex`) and runs the SCL bench at typ and slow: toggle rate of a sine clock by bisection between 2 and 34 GHz in 9 steps (74 MHz; the tables use 12 steps), same pass rule as the tables. These runs biased VBIAS with a diode-connected copy of the tail (the bench before the replica-path bias), so their supply currents are below 2 x I_B at slow; the chosen sizing's table (cells/wsd_scl_div2/table.md) is from the replica-path bias.

| point | I_B (uA) | pair_w | latch_w | clk_w | tail_w/l | rl_l | latch area (um^2) | toggle typ (GHz) | toggle slow (GHz) | swing typ / slow (V) | div2 supply typ / slow (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| t1 | 300 | 4 | 6 | 6 | 16/0.5 | 2.3 | 124.2 (5.28 x 23.52) | 5.88 | 4.75 | 0.351 / 0.322 | 560 / 495 |
| t2 | 450 | 6 | 9 | 12 | 24/0.5 | 1.44 | 159.7 (5.28 x 30.24) | 6.38 | 5.38 | 0.362 / 0.339 | 854 / 773 |
| t3 | 600 | 8 | 12 | 12 | 32/0.5 | 1.01 | 177.4 (5.28 x 33.60) | 6.75 | 5.62 | 0.358 / 0.327 | 1135 / 1017 |
| t4 | 600 | 10 | 12 | 16 | 32/0.5 | 1.01 | 177.4 (5.28 x 33.60) | 6.62 | 5.69 | 0.364 / 0.338 | 1149 / 1053 |
| t5 | 750 | 10 | 15 | 20 | 40/0.5 | 0.74 | 212.9 (5.28 x 40.32) | 6.88 | 5.88 | 0.362 / 0.332 | 1437 / 1312 |
| t6 | 900 | 12 | 18 | 24 | 48/0.5 | 0.58 | 230.6 (5.28 x 43.68) | 7.00 | 6.00 | 0.368 / 0.335 | 1730 / 1583 |
| t7 | 600 | 8 | 12 | 16 | 24/0.5 | 1.01 | 159.7 (5.28 x 30.24) | 6.62 | 5.50 | 0.361 / 0.331 | 1133 / 1016 |
| t8 | 600 | 10 | 10 | 16 | 24/0.5 | 1.01 | 159.7 (5.28 x 30.24) | 7.12 | fails | 0.348 / fails | 1134 / fails |

t8 (hold pair as wide as the tracking pair, 10 um at 600 uA) stops dividing at slow: the two-latch ring decays to the balanced state, so the hold pair is kept wider than the tracking pair (latch_w = 1.5 x pair_w).

Choice: t5, I_B = 750 uA per latch (0.9 mW per latch at typ), the least current of the sweep whose slow rate clears the 5.8 GHz that §7 asks of the prescalers. No point reaches the targets of issue 6 (config/targets.tcl: 10 GHz at typ, 8 GHz at slow); they stay on the unmet list.

What limits the rate (trials of the same run, read from the extracted netlists and from schematic runs of the bench with a lumped capacitance added on each output):
- The wiring is symmetric and small: at t3, 7.5 fF on Q and 7.5 fF on QN per latch after the ntrk bus moved from Metal2 to Metal3 (9.0 fF before, 3.7 fF of it coupling to ntrk); the rate hardly moved (5.56 to 5.62 GHz at slow).
- The devices dominate. With I_B*R_L held at 0.40 V (§4), the tracking pair's small-signal gain is (gm/I_D) x 0.2 V: about 1.8 at typ for the default of issue 5, and the hold pair needs gm/I_D near 10 /V to keep its state (t8, and a 2-4 um hold pair at 300 uA in schematic trials, lose it). So the device widths scale with I_B and their capacitance per unit of current is fixed; a larger I_B only amortises the fixed 10 fF rated load and the wiring (schematic trials: 300, 600 and 900 uA per latch gave 5.1, 6.6 and 7.1 GHz at slow).
- The clock pair and the data pairs share the CML levels (high = VDD), so the clock devices work with 0.1-0.2 V across them and the tail drain sits at 0.2-0.35 V: at slow, V_GS of the pairs at these current densities is 0.75-0.8 V of the 1.08 V supply.
