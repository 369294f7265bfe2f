* Fixture: a tie-low cell in the form of a frame extraction.
.subckt rsx_tielo_frame LO VDD VSS
XP0 g g VDD VDD sg13_lv_pmos w=1u l=0.13u
XN0 LO g VSS VSS sg13_lv_nmos w=0.5u l=0.13u
C0 LO VSS 0.2f
C1 g sub 0.1f
.ends
