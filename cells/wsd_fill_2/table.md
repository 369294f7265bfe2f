# wsd_fill_2

Row cell (whetstone-div specification, §3). Its extraction and simulation gate (§8.3): none; the cell holds no device, so there is no circuit to simulate and no bench.

| area | width |
|---|---|
| 3.2256 um^2 (0.960 x 3.360 um, LEF SIZE) | 2 sites of 0.48 um |

Command: `make sim CELL=wsd_fill_2`; table written 2026-12-17 (UTC).
