note {summary of flow/sim/crosscheck_scl.tcl --cell wsd_scl_div2 --netlist tests/cases/sim/wsd_scl_div2_schematic.cdl --corner typ_1p20V_25C --results tests/cases/sim/wsd_scl_div2_typ_1p20V_25C.tcl, run 2026-12-18 by tclsh tests/cases/sim/make_fixtures.tcl; the netlist and results keys made relative to the project root by that script}
cell wsd_scl_div2
netlist tests/cases/sim/wsd_scl_div2_schematic.cdl
results tests/cases/sim/wsd_scl_div2_typ_1p20V_25C.tcl
tolerances {swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12}
measured {swing_V 0.382649 swing_q_V 0.382649 swing_qn_V 0.382649 supply_A 0.00151602 delay_rise_s 4.80067e-11 delay_fall_s 4.80067e-11 vbias_V 0.439828 tail_current_error 0.0106778}
checked {swing_V 0.382649 swing_q_V 0.382649 swing_qn_V 0.382649 supply_A 0.001516 delay_rise_s 5.00282e-11 delay_fall_s 4.993e-11 fmax_Hz 10121093750.0 fmax_fail_Hz 10132812500.0 vbias_V 0.439827 tail_current_error 0.0106667}
order {INFO {cross-check rise 48.01 ps, fall 48.01 ps; results rise 50.03 ps, fall 49.93 ps: rise and fall differ by less than their tolerance, so this bench cannot tell a swap of rise and fall apart (a symmetric cell)}}
toggle {tol_rel 0.01 dc_diff_V 0.382649 points {below 10019882812.5 above 10234140625.0 at_fmax 10121093750.0 at_fail 10132812500.0} verdicts {below {pass 1 periods_wrong 0 mismatches 0 ratio 0.5282} above {pass 0 periods_wrong 0 mismatches 0 ratio 0.4686} at_fmax {pass 1 periods_wrong 0 mismatches 0 ratio 0.5019} at_fail {pass 0 periods_wrong 0 mismatches 0 ratio 0.4987}}}
bias_check {sweep_count 1200 vbias_abs_V 0.002 tail_error_abs 0.01}
tail_current_errors {high 0.0106778 low 0.0106778}
levels {q_high 1.1939973000000013 qn_high 0.8113480300000003 i_high 0.0015160167000000007 q_low 0.8113480300000003 qn_low 1.1939973000000013 i_low 0.0015160167000000007}
event_rise {t_ck_s 1e-9 q_mid_V 1.0062115958677085 q_before_V 0.8113481662899986 q_delay_s 3.6568123706633454e-11 qn_mid_V 1.0062115958677085 qn_before_V 1.1939987148999993 qn_delay_s 5.944522056073834e-11}
event_fall {t_ck_s 1e-9 q_mid_V 1.0062115958677085 q_before_V 1.1939987148999993 q_delay_s 5.944522056073834e-11 qn_mid_V 1.0062115958677085 qn_before_V 0.8113481662899986 qn_delay_s 3.6568123706633454e-11}
status PASS
corner typ_1p20V_25C
