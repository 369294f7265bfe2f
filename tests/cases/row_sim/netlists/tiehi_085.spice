* Fixture: a tie-high whose output sits at 0.85 x VDD.
.subckt rsx_tiehi_frame HI VDD VSS
XN0 HI VSS VSS VSS sg13_lv_nmos w=0.15u l=1u
R0 VDD HI 15000
R1 HI VSS 85000
C0 HI VSS 0.2f
.ends
