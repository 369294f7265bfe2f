# Parameter range ends through DRC and both LVS

Every end of every parameter range the cells' descriptions state (whetstone-div specification, §4, version 3), drawn and run through `make drc lvs CELL=<cell> CELL_PARAMS='<key> <value>'`: the kit's DRC (--no_density), the kit's KLayout LVS and netgen. A parameter the layout does not depend on (ib) draws the default layout.

| cell | parameter | value | verdict |
|---|---|---|---|
| wsd_scl_div2 | clk_w | 1.3 | pass |
| wsd_scl_div2 | clk_w | 32.0 | pass |
| wsd_scl_div2 | ib | 2000 | pass |
| wsd_scl_div2 | ib | 50 | pass |
| wsd_scl_div2 | latch_w | 1.0 | pass |
| wsd_scl_div2 | latch_w | 24.0 | pass |
| wsd_scl_div2 | pair_w | 2.8 | pass |
| wsd_scl_div2 | pair_w | 24.0 | pass |
| wsd_scl_div2 | rl_l | 0.5 | pass |
| wsd_scl_div2 | rl_l | 10.0 | pass |
| wsd_scl_div2 | rl_w | 0.5 | pass |
| wsd_scl_div2 | rl_w | 1.97 | pass |
| wsd_scl_div2 | tail_l | 0.13 | pass |
| wsd_scl_div2 | tail_l | 2.0 | pass |
| wsd_scl_div2 | tail_w | 120.0 | pass |
| wsd_scl_div2 | tail_w | 2.0 | pass |
| wsd_scl_latch | clk_w | 1.2 | pass |
| wsd_scl_latch | clk_w | 32.0 | pass |
| wsd_scl_latch | ib | 2000 | pass |
| wsd_scl_latch | ib | 50 | pass |
| wsd_scl_latch | latch_w | 1.0 | pass |
| wsd_scl_latch | latch_w | 24.0 | pass |
| wsd_scl_latch | pair_w | 1.0 | pass |
| wsd_scl_latch | pair_w | 24.0 | pass |
| wsd_scl_latch | rl_l | 0.5 | pass |
| wsd_scl_latch | rl_l | 10.0 | pass |
| wsd_scl_latch | rl_w | 0.5 | pass |
| wsd_scl_latch | rl_w | 2.0 | pass |
| wsd_scl_latch | tail_l | 0.13 | pass |
| wsd_scl_latch | tail_l | 2.0 | pass |
| wsd_scl_latch | tail_w | 120.0 | pass |
| wsd_scl_latch | tail_w | 2.0 | pass |

Command: `bash flow/sweep/range_ends.sh lib/range_ends.md 7`, run 2026-12-18 (UTC).
