note {summary of flow/sim/crosscheck_scl.tcl --cell wsd_scl_div2 --netlist tests/cases/sim/wsd_scl_div2_schematic.cdl --corner typ_1p20V_25C --results tests/cases/sim/wsd_scl_div2_typ_1p20V_25C.tcl, run 2026-12-17 by tclsh tests/cases/sim/make_fixtures.tcl; the netlist and results keys made relative to the project root by that script}
cell wsd_scl_div2
netlist tests/cases/sim/wsd_scl_div2_schematic.cdl
results tests/cases/sim/wsd_scl_div2_typ_1p20V_25C.tcl
tolerances {swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12}
measured {swing_V 0.359223 swing_q_V 0.359223 swing_qn_V 0.359223 supply_A 0.000566043 delay_rise_s 5.5149e-11 delay_fall_s 5.5149e-11}
checked {swing_V 0.359221 swing_q_V 0.359221 swing_qn_V 0.359221 supply_A 0.000566044 delay_rise_s 5.71254e-11 delay_fall_s 5.70574e-11 fmax_Hz 7156250000.0 fmax_fail_Hz 7164062500.0}
order {INFO {cross-check rise 55.15 ps, fall 55.15 ps; results rise 57.13 ps, fall 57.06 ps: rise and fall differ by less than their tolerance, so this bench cannot tell a swap of rise and fall apart (a symmetric cell)}}
toggle {tol_rel 0.01 dc_diff_V 0.359223 points {below 7084687500.0 above 7235703125.0 at_fmax 7156250000.0 at_fail 7164062500.0} verdicts {below {pass 1 mismatches 0 ratio 0.5128} above {pass 0 mismatches 0 ratio 0.4861} at_fmax {pass 1 mismatches 0 ratio 0.5003} at_fail {pass 0 mismatches 0 ratio 0.4989}}}
levels {q_high 1.1928036000000009 qn_high 0.8335802299999998 i_high 0.0005660434900000003 q_low 0.8335802299999998 qn_low 1.1928036000000009 i_low 0.0005660434900000003}
event_rise {t_ck_s 1e-9 q_mid_V 1.0166457879822923 q_before_V 0.8335810689219598 q_delay_s 4.4945713991211237e-11 qn_mid_V 1.0166457879822923 qn_before_V 1.1928041378400027 qn_delay_s 6.535231440578536e-11}
event_fall {t_ck_s 1e-9 q_mid_V 1.0166457879822923 q_before_V 1.1928041378400027 q_delay_s 6.535231440578536e-11 qn_mid_V 1.0166457879822923 qn_before_V 0.8335810689219598 qn_delay_s 4.4945713991211237e-11}
status PASS
corner typ_1p20V_25C
