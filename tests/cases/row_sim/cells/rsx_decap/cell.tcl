# rsx_decap: test cell of tests/row_sim.test, a decap.
kind row_physical
behaviour { Capacitance between VDD and VSS. }
port VDD inout power
port VSS inout ground
device MN0 sg13_lv_nmos {VSS VDD VSS VSS} {W 2 L 1 ng 1}
device MP0 sg13_lv_pmos {VDD VSS VDD VDD} {W 2 L 1 ng 1}
