* Fixture: a buffer where wsd_inv_1 (an inverter) is expected.
.subckt wsd_inv_1_frame A Y VDD VSS
X0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 Y n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X3 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 VSS Y 0.15f
C1 n1 sub 0.05f
.ends
