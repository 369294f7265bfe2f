* Fixture: a TSPC divide-by-2 in the form of a frame extraction.
.subckt rsx_div2_frame CLK Q VDD VSS
XP1 na qb VDD VDD sg13_lv_pmos w=1u l=0.13u
XP2 x CLK na VDD sg13_lv_pmos w=1u l=0.13u
XN1 x qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP3 y CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 y x nb VSS sg13_lv_nmos w=1u l=0.13u
XN3 nb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XP4 qb y VDD VDD sg13_lv_pmos w=1u l=0.13u
XN4 qb CLK nc VSS sg13_lv_nmos w=1u l=0.13u
XN5 nc y VSS VSS sg13_lv_nmos w=1u l=0.13u
XP6 Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
XN6 Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
C0 x VSS 0.2f
C1 y VSS 0.2f
C2 qb VSS 0.3f
C3 Q VSS 0.3f
C4 CLK sub 0.1f
C5 VDD sub 0.2f
.ends
