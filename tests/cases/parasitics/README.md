# tests/cases/parasitics

Inputs of tests/parasitics.test (the parasitics gate, flow/sim/compare_parasitics.tcl
against flow/magic/reference_pex.tcl; whetstone-div specification, §8.3):

- `reference.spice`: a hand-written netlist in the form of Magic's flat extraction with
  every capacitor; its first lines give each net's total.
- The other `*.spice`: bench netlists held against it, each changed as its first line
  says: `equal` (the same capacitors in other units and order) passes, `inside` passes
  just inside the tolerance, `past_rel` and `past_abs` fail just past it; `no_caps`,
  `halved`, `doubled`, `missing_net`, `garbled` and `no_value` fail; `ref_no_caps` is a
  reference without any capacitor.
- `cthresh_finite.patch`: deliberate test bug, every pex extraction written with
  `ext2spice cthresh 0.1` (fF), applied to a sandbox copy of the project.
