corner typ_1p20V_25C
netlist tests/cases/sim/synthetic
swing_V {0.362
supply_A 2.807e-4
