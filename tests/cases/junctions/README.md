# tests/cases/junctions

Inputs of tests/junctions.test (the junction gate, flow/magic/check_junctions.tcl;
whetstone-div specification, §4, version 3):

- `extract_hierarchical.tcl`: Magic extraction of a cell with its instances kept and
  no flattening first, the way the flow extracted before the gate. On wsd_scl_div2
  it writes 18 of 40 MOS devices with zero junction areas (the case
  c-div2-junctions), which the gate must fail.
- `*.spice`: small hand-written netlists in the form of Magic's ext2spice output,
  one device line each changed as the file name says.
