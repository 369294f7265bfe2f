* Hand-written fixture of tests/caps.test: wsd_scl_latch's ports with
* known capacitances on the output pair (fF):
*   Q   C0 1.5 (to QN) + C1 2 + C3 0.25 + C8 0       = 3.75
*   QN  C0 1.5 (to Q)  + C2 1.25 + C4 0.75 + C5 1    = 4.5
* mismatch 4.5 / 3.75 - 1 = 0.2 (20 %). C6 and C7 touch neither output
* (C7 sits on Q's far side of R0); devices and resistors are left out.
* Forms: a '+' continuation (C4), units 1.5f, 2e-15, 1.25fF, 250a, 0, an
* inline '$' comment, Magic's **FLOATING mark, a net in lower case (qn).
.subckt wsd_scl_latch D DN CK CKN Q QN VBIAS VDD VSS
X0 a_1# Q QN VSS sg13_lv_nmos ad=1.14p pd=6.38u w=6u l=0.13u
X1 VDD Q VSS rppd l=2.3u w=0.5u
R0 Q q_far 12.5
C0 Q QN 1.5f
C1 Q VSS 2e-15
C2 QN VSS 1.25fF
C3 Q D 250a $ an inline comment
C4 QN
+ DN 7.5e-16
C5 qn a_1# 1f **FLOATING
C6 VDD VSS 3f
C7 q_far VSS 4f
C8 Q CK 0
.ends
