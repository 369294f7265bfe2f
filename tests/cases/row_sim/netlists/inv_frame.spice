* Hand-written fixture in the form of Magic's extraction of wsd_inv_1's frame.
.subckt wsd_inv_1_frame A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
C0 VSS Y 0.15f
C1 VSS A 0.13f
C2 A Y 0.05f
C3 VSS VDD 0.08f
C4 VDD Y 0.21f
C5 Y sub 0.016f
C6 A sub 0.044f
C7 VDD sub 0.25f
.ends
