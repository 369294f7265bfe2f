note {summary of flow/sim/crosscheck_scl.tcl --cell wsd_scl_latch --netlist tests/cases/sim/wsd_scl_latch_schematic.cdl --corner typ_1p20V_25C --results tests/cases/sim/wsd_scl_latch_typ_1p20V_25C.tcl, run 2026-12-17 by tclsh tests/cases/sim/make_fixtures.tcl; the netlist and results keys made relative to the project root by that script}
cell wsd_scl_latch
netlist tests/cases/sim/wsd_scl_latch_schematic.cdl
results tests/cases/sim/wsd_scl_latch_typ_1p20V_25C.tcl
tolerances {swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12}
measured {swing_V 0.379432 swing_q_V 0.379432 swing_qn_V 0.379432 supply_A 0.000754141 delay_rise_s 3.83257e-11 delay_fall_s 3.83257e-11 vbias_V 0.501342 tail_current_error 0.00552195}
checked {swing_V 0.37943 swing_q_V 0.37943 swing_qn_V 0.37943 supply_A 0.000754131 delay_rise_s 3.87321e-11 delay_fall_s 3.87321e-11 fmax_Hz 9640625000.0 fmax_fail_Hz 9648437500.0 vbias_V 0.50134 tail_current_error 0.005508}
order {INFO {cross-check rise 38.33 ps, fall 38.33 ps; results rise 38.73 ps, fall 38.73 ps: rise and fall differ by less than their tolerance, so this bench cannot tell a swap of rise and fall apart (a symmetric cell)}}
toggle {tol_rel 0.01 dc_diff_V 0.379432 points {below 9544218750.0 above 9744921875.0 at_fmax 9640625000.0 at_fail 9648437500.0} verdicts {below {pass 1 mismatches 0 ratio 0.5171} above {pass 0 mismatches 0 ratio 0.4821} at_fmax {pass 1 mismatches 0 ratio 0.5006} at_fail {pass 0 mismatches 0 ratio 0.4993}}}
bias_check {sweep_count 1200 vbias_abs_V 0.002 tail_error_abs 0.01}
tail_current_errors {high 0.00552195 low 0.00552195}
levels {q_high 1.195155900000001 qn_high 0.8157243699999993 i_high 0.0007541414598426004 q_low 0.8157243699999993 qn_low 1.195155900000001 i_low 0.0007541414598426004}
event_rise {t_ck_s 1e-9 q_mid_V 1.0054401350000053 q_before_V 0.8102492326062495 q_delay_s 3.1259374163544584e-11 qn_mid_V 1.0054401350000053 qn_before_V 1.1917221619374994 qn_delay_s 4.539205795000435e-11}
event_fall {t_ck_s 1e-9 q_mid_V 1.0054401350000053 q_before_V 1.1917221619374994 q_delay_s 4.539205795000435e-11 qn_mid_V 1.0054401350000053 qn_before_V 0.8102492326062495 qn_delay_s 3.1259374163544584e-11}
status PASS
corner typ_1p20V_25C
