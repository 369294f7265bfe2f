* Hand-written netlist in Magic's ext2spice form (tests/junctions.test): no
* MOS device (deliberate test fault).
.subckt tj_inv A Y VDD VSS
C0 Y VSS 0.5f
.ends
