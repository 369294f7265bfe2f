note {summary of flow/sim/crosscheck_scl.tcl --cell wsd_scl_div2 --netlist tests/cases/sim/wsd_scl_div2_schematic.cdl --corner typ_1p20V_25C --results tests/cases/sim/wsd_scl_div2_typ_1p20V_25C.tcl, run 2026-12-17 by tclsh tests/cases/sim/make_fixtures.tcl; the netlist and results keys made relative to the project root by that script}
cell wsd_scl_div2
netlist tests/cases/sim/wsd_scl_div2_schematic.cdl
results tests/cases/sim/wsd_scl_div2_typ_1p20V_25C.tcl
tolerances {swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12}
measured {swing_V 0.381796 swing_q_V 0.381796 swing_qn_V 0.381796 supply_A 0.00152387 delay_rise_s 4.33879e-11 delay_fall_s 4.33879e-11 vbias_V 0.501342 tail_current_error 0.0159137}
checked {swing_V 0.381795 swing_q_V 0.381795 swing_qn_V 0.381795 supply_A 0.00152385 delay_rise_s 4.54051e-11 delay_fall_s 4.53827e-11 fmax_Hz 9625000000.0 fmax_fail_Hz 9632812500.0 vbias_V 0.50134 tail_current_error 0.0159}
order {INFO {cross-check rise 43.39 ps, fall 43.39 ps; results rise 45.41 ps, fall 45.38 ps: rise and fall differ by less than their tolerance, so this bench cannot tell a swap of rise and fall apart (a symmetric cell)}}
toggle {tol_rel 0.01 dc_diff_V 0.381796 points {below 9528750000.0 above 9729140625.0 at_fmax 9625000000.0 at_fail 9632812500.0} verdicts {below {pass 1 mismatches 0 ratio 0.5164} above {pass 0 mismatches 0 ratio 0.4820} at_fmax {pass 1 mismatches 0 ratio 0.5002} at_fail {pass 0 mismatches 0 ratio 0.4989}}}
bias_check {sweep_count 1200 vbias_abs_V 0.002 tail_error_abs 0.01}
tail_current_errors {high 0.0159137 low 0.0159137}
levels {q_high 1.1919949999999986 qn_high 0.8101991900000007 i_high 0.001523870499999999 q_low 0.8101991900000007 qn_low 1.1919949999999986 i_low 0.001523870499999999}
event_rise {t_ck_s 1e-9 q_mid_V 1.005761610672915 q_before_V 0.810199202738999 q_delay_s 3.315477225278275e-11 qn_mid_V 1.005761610672915 qn_before_V 1.1919951087800016 qn_delay_s 5.362101866232101e-11}
event_fall {t_ck_s 1e-9 q_mid_V 1.005761610672915 q_before_V 1.1919951087800016 q_delay_s 5.362101866232101e-11 qn_mid_V 1.005761610672915 qn_before_V 0.810199202738999 qn_delay_s 3.315477225278275e-11}
status PASS
corner typ_1p20V_25C
