* Fixture: an inverter driven by CLK, wired as if it were rsx_div2.
.subckt rsx_div2_frame CLK Q VDD VSS
XP1 Q CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1 Q CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
C0 Q VSS 0.3f
C1 CLK sub 0.1f
.ends
