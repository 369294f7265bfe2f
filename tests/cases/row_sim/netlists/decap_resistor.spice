* Fixture: a decap with a resistor VDD-VSS (a DC path) (MOS capacitors) in the form of a frame extraction.
.subckt rsx_decap_frame VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=2u l=1u
XP0 VDD VSS VDD VDD sg13_lv_pmos w=2u l=1u
C0 VDD VSS 0.5f
R0 VDD VSS 100000
C1 VDD sub 0.3f
.ends
