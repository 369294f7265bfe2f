# Seconds each test file took in `tclsh tests/all.tcl` (make test, 2026-12-18, 8 files at
# once on 8 cores): the runner's order, longest first, where the run has no
# build/tests/test_times.tcl of its own yet (a clean clone, CI).
caps.test 28
describe.test 2
faults.test 290
gates.test 232
generator.test 128
junctions.test 9
lef.test 10
limits.test 0
make.test 61
parasitics.test 23
physical.test 50
png.test 10
ranges.test 297
readme.test 5
row_faults.test 167
row_lib.test 75
row_sim.test 125
row_template.test 2
runner.test 0
sensitivity.test 42
signoff.test 107
sim.test 162
tools.test 6
unmet.test 0
