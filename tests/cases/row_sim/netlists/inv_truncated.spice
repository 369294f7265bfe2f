* Hand-written fixture in the form of Magic's extraction of wsd_inv_1's frame.
.subckt wsd_inv_1_frame A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
