* The reference's capacitors in other units and order: aF, pF, exponents,
* a unit F, nets swapped, a continuation line, an inline comment; the
* 0-valued capacitor C10 left out (a net of 0 has nothing to lose).

.subckt tcell A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
C9 VSS sub 0.2f
C0 Y A 50a
C1 VSS VDD 8e-17
C2 Y VDD 0.0002p
C3 VSS Y 1.5E-1f
C4 A VDD 0.12fF $ written by another tool
C5 a_10_20# VSS
+ 1.2f **FLOATING
C6 Y sub 15a
C7 A sub 0.04f
C8 VDD sub 2.5e-16
C11 a_30_40# sub 0.02f
.ends
