# Row cells beside the kit's cells: area

Command: `make row-area`; table written 2026-12-17 (UTC).

Each row cell's SIZE and SITE as OpenROAD reads its committed LEF, and its kit
cell's (its description's kit_cell: same function and drive) as OpenROAD
reads the kit's sg13g2_stdcell.lef, both after the kit's tech LEF. Row site
wsd_site 0.48 x 3.36 um; kit site CoreSite 0.48 x 3.78 um.
Row cells are tapless (the tap cell every tap_pitch_max, config/row_template.tcl);
the kit's cells hold their own well ties. Ratio: row cell area / kit cell area.

| cell | sites | width (um) | area (um^2) | kit cell | kit sites | kit area (um^2) | ratio |
|---|---|---|---|---|---|---|---|
| wsd_and2_1 | 5 | 2.40 | 8.0640 | sg13g2_and2_1 | 5 | 9.0720 | 0.889 |
| wsd_buf_2 | 5 | 2.40 | 8.0640 | sg13g2_buf_2 | 5 | 9.0720 | 0.889 |
| wsd_buf_4 | 8 | 3.84 | 12.9024 | sg13g2_buf_4 | 8 | 14.5152 | 0.889 |
| wsd_decap_4 | 4 | 1.92 | 6.4512 | sg13g2_decap_4 | 4 | 7.2576 | 0.889 |
| wsd_decap_8 | 7 | 3.36 | 11.2896 | sg13g2_decap_8 | 7 | 12.7008 | 0.889 |
| wsd_fill_1 | 1 | 0.48 | 1.6128 | sg13g2_fill_1 | 1 | 1.8144 | 0.889 |
| wsd_fill_2 | 2 | 0.96 | 3.2256 | sg13g2_fill_2 | 2 | 3.6288 | 0.889 |
| wsd_fill_4 | 4 | 1.92 | 6.4512 | sg13g2_fill_4 | 4 | 7.2576 | 0.889 |
| wsd_fill_8 | 8 | 3.84 | 12.9024 | sg13g2_fill_8 | 8 | 14.5152 | 0.889 |
| wsd_inv_1 | 3 | 1.44 | 4.8384 | sg13g2_inv_1 | 3 | 5.4432 | 0.889 |
| wsd_inv_2 | 4 | 1.92 | 6.4512 | sg13g2_inv_2 | 4 | 7.2576 | 0.889 |
| wsd_inv_4 | 6 | 2.88 | 9.6768 | sg13g2_inv_4 | 6 | 10.8864 | 0.889 |
| wsd_tap | 2 | 0.96 | 3.2256 | none | - | - | - |
| wsd_tiehi | 3 | 1.44 | 4.8384 | sg13g2_tiehi | 4 | 7.2576 | 0.667 |
| wsd_tielo | 3 | 1.44 | 4.8384 | sg13g2_tielo | 4 | 7.2576 | 0.667 |
| wsd_tspc_div2 | 13 | 6.24 | 20.9664 | sg13g2_dfrbp_1 | 29 | 52.6176 | 0.398 |

- wsd_tap: the kit has no tap cell: its cells tie the wells inside.
- wsd_tspc_div2: sg13g2_dfrbp_1 wired as a toggle (QN to D), §3.

No row cell is above its kit cell's area.

Largest ratio: wsd_and2_1 (0.889 of sg13g2_and2_1, as 11 other cells); smallest ratio: wsd_tspc_div2 (0.398 of sg13g2_dfrbp_1).
