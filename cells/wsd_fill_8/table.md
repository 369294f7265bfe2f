# wsd_fill_8

Row cell (whetstone-div specification, §3). Its extraction and simulation gate (§8.3): none; the cell holds no device, so there is no circuit to simulate and no bench.

| area | width |
|---|---|
| 12.9024 um^2 (3.840 x 3.360 um, LEF SIZE) | 8 sites of 0.48 um |

Command: `make sim CELL=wsd_fill_8`; table written 2026-12-17 (UTC).
