* Just past the 1 % tolerance: C3 +0.004565 fF (Y +1.1 %).

.subckt tcell A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
C0 A Y 0.05f
C1 VSS VDD 0.08f
C2 Y VDD 0.2f
C3 VSS Y 0.154565f
C4 A VDD 0.12f
C5 a_10_20# VSS 1.2f **FLOATING
C6 Y sub 0.015f
C7 A sub 0.04f
C8 VDD sub 0.25f
C9 VSS sub 0.2f
C10 a_10_20# A 0
C11 a_30_40# sub 0.02f
.ends
