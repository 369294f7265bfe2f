note {self-made test input for tests/sim.test, written directly (no script): the first lines of a results file of flow/sim/scl_bench.tcl, cut off inside a braced value, so that it is not a Tcl dict}
cell wsd_scl_latch
corner typ_1p20V_25C
netlist tests/cases/sim/wsd_scl_latch_schematic.cdl
swing_V {0.362
supply_A 2.807e-4
