note {summary of flow/sim/crosscheck_scl.tcl --cell wsd_scl_div2 --netlist tests/cases/sim/wsd_scl_div2_schematic.cdl --corner slow_1p08V_125C --results tests/cases/sim/wsd_scl_div2_slow_1p08V_125C.tcl, run 2026-12-17 by tclsh tests/cases/sim/make_fixtures.tcl; the netlist and results keys made relative to the project root by that script}
cell wsd_scl_div2
netlist tests/cases/sim/wsd_scl_div2_schematic.cdl
results tests/cases/sim/wsd_scl_div2_slow_1p08V_125C.tcl
tolerances {swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12}
measured {swing_V 0.337578 swing_q_V 0.337578 swing_qn_V 0.337578 supply_A 0.000504963 delay_rise_s 6.15785e-11 delay_fall_s 6.15785e-11}
checked {swing_V 0.337583 swing_q_V 0.337583 swing_qn_V 0.337583 supply_A 0.000504963 delay_rise_s 6.30539e-11 delay_fall_s 6.29229e-11 fmax_Hz 5953125000.0 fmax_fail_Hz 5960937500.0}
order {INFO {cross-check rise 61.58 ps, fall 61.58 ps; results rise 63.05 ps, fall 62.92 ps: rise and fall differ by less than their tolerance, so this bench cannot tell a swap of rise and fall apart (a symmetric cell)}}
toggle {tol_rel 0.01 dc_diff_V 0.337578 points {below 5893593750.0 above 6020546875.0 at_fmax 5953125000.0 at_fail 5960937500.0} verdicts {below {pass 1 mismatches 0 ratio 0.5150} above {pass 0 mismatches 0 ratio 0.4843} at_fmax {pass 1 mismatches 0 ratio 0.5009} at_fail {pass 0 mismatches 0 ratio 0.4990}}}
levels {q_high 1.0622649999999991 qn_high 0.7246873400000002 i_high 0.00050496288 q_low 0.7246873400000002 qn_low 1.0622649999999991 i_low 0.00050496288}
event_rise {t_ck_s 1e-9 q_mid_V 0.9034097550947916 q_before_V 0.7247007166688799 q_delay_s 5.174782287637537e-11 qn_mid_V 0.9034097550947916 qn_before_V 1.062264128900002 qn_delay_s 7.140909269359346e-11}
event_fall {t_ck_s 1e-9 q_mid_V 0.9034097550947916 q_before_V 1.062264128900002 q_delay_s 7.140909269359346e-11 qn_mid_V 0.9034097550947916 qn_before_V 0.7247007166688799 qn_delay_s 5.174782287637537e-11}
status PASS
corner slow_1p08V_125C
