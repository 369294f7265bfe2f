* Fixture: a tie-high cell in the form of a frame extraction.
.subckt rsx_tiehi_frame HI VDD VSS
XN0 g g VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 HI g VDD VDD sg13_lv_pmos w=1u l=0.13u
C0 HI VSS 0.2f
C1 g sub 0.1f
.ends
