note {summary of flow/sim/crosscheck_scl.tcl --cell wsd_scl_latch --netlist tests/cases/sim/wsd_scl_latch_schematic.cdl --corner slow_1p08V_125C --results tests/cases/sim/wsd_scl_latch_slow_1p08V_125C.tcl, run 2026-12-17 by tclsh tests/cases/sim/make_fixtures.tcl; the netlist and results keys made relative to the project root by that script}
cell wsd_scl_latch
netlist tests/cases/sim/wsd_scl_latch_schematic.cdl
results tests/cases/sim/wsd_scl_latch_slow_1p08V_125C.tcl
tolerances {swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12}
measured {swing_V 0.347558 swing_q_V 0.347558 swing_qn_V 0.347558 supply_A 0.000247746 delay_rise_s 5.33904e-11 delay_fall_s 5.33904e-11}
checked {swing_V 0.347562 swing_q_V 0.347562 swing_qn_V 0.347562 supply_A 0.000247746 delay_rise_s 5.3715e-11 delay_fall_s 5.3715e-11 fmax_Hz 5890625000.0 fmax_fail_Hz 5898437500.0}
order {INFO {cross-check rise 53.39 ps, fall 53.39 ps; results rise 53.71 ps, fall 53.71 ps: rise and fall differ by less than their tolerance, so this bench cannot tell a swap of rise and fall apart (a symmetric cell)}}
toggle {tol_rel 0.01 dc_diff_V 0.347558 points {below 5831718750.0 above 5957421875.0 at_fmax 5890625000.0 at_fail 5898437500.0} verdicts {below {pass 1 mismatches 0 ratio 0.5139} above {pass 0 mismatches 0 ratio 0.4855} at_fmax {pass 1 mismatches 0 ratio 0.5008} at_fail {pass 0 mismatches 0 ratio 0.4991}}}
levels {q_high 1.0756360999999999 qn_high 0.7280782199999993 i_high 0.0002477464899999998 q_low 0.7280782199999993 qn_low 1.0756360999999999 i_low 0.0002477464899999998}
event_rise {t_ck_s 1e-9 q_mid_V 0.9018578003458306 q_before_V 0.7250965755562502 q_delay_s 4.746728806412891e-11 qn_mid_V 0.9018578003458306 qn_before_V 1.062159024125 qn_delay_s 5.931345562222372e-11}
event_fall {t_ck_s 1e-9 q_mid_V 0.9018578003458306 q_before_V 1.062159024125 q_delay_s 5.931345562222372e-11 qn_mid_V 0.9018578003458306 qn_before_V 0.7250965755562502 qn_delay_s 4.746728806412891e-11}
status PASS
corner slow_1p08V_125C
