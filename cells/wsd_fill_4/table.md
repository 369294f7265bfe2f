# wsd_fill_4

Row cell (whetstone-div specification, §3). Its extraction and simulation gate (§8.3): none; the cell holds no device, so there is no circuit to simulate and no bench.

| area | width |
|---|---|
| 6.4512 um^2 (1.920 x 3.360 um, LEF SIZE) | 4 sites of 0.48 um |

Command: `make sim CELL=wsd_fill_4`; table written 2026-12-17 (UTC).
