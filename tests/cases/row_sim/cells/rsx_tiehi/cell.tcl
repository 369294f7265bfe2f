# rsx_tiehi: test cell of tests/row_sim.test, a tie-high.
kind row_logic
behaviour { HI = 1. }
port HI  output signal
port VDD inout power
port VSS inout ground
device MN0 sg13_lv_nmos {g g VSS VSS} {W 0.5 L 0.13 ng 1}
device MP0 sg13_lv_pmos {HI g VDD VDD} {W 1 L 0.13 ng 1}
