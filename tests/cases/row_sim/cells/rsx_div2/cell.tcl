# rsx_div2: test cell of tests/row_sim.test, a TSPC divide-by-2 (ports as
# wsd_tspc_div2's, §3).
kind row_logic
behaviour { Q toggles at each rising CLK edge. }
port CLK input signal
port Q   output signal
port VDD inout power
port VSS inout ground
rated_load 5e-15
device MP1 sg13_lv_pmos {na qb VDD VDD} {W 1 L 0.13 ng 1}
device MP2 sg13_lv_pmos {x CLK na VDD} {W 1 L 0.13 ng 1}
device MN1 sg13_lv_nmos {x qb VSS VSS} {W 0.5 L 0.13 ng 1}
device MP3 sg13_lv_pmos {y CLK VDD VDD} {W 1 L 0.13 ng 1}
device MN2 sg13_lv_nmos {y x nb VSS} {W 1 L 0.13 ng 1}
device MN3 sg13_lv_nmos {nb CLK VSS VSS} {W 1 L 0.13 ng 1}
device MP4 sg13_lv_pmos {qb y VDD VDD} {W 1 L 0.13 ng 1}
device MN4 sg13_lv_nmos {qb CLK nc VSS} {W 1 L 0.13 ng 1}
device MN5 sg13_lv_nmos {nc y VSS VSS} {W 1 L 0.13 ng 1}
device MP6 sg13_lv_pmos {Q qb VDD VDD} {W 1 L 0.13 ng 1}
device MN6 sg13_lv_nmos {Q qb VSS VSS} {W 0.5 L 0.13 ng 1}
