# rsx_tielo: test cell of tests/row_sim.test, a tie-low.
kind row_logic
behaviour { LO = 0. }
port LO  output signal
port VDD inout power
port VSS inout ground
device MP0 sg13_lv_pmos {g g VDD VDD} {W 1 L 0.13 ng 1}
device MN0 sg13_lv_nmos {LO g VSS VSS} {W 0.5 L 0.13 ng 1}
