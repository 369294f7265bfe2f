note {summary of flow/sim/crosscheck_scl.tcl --cell wsd_scl_div2 --netlist tests/cases/sim/wsd_scl_div2_schematic.cdl --corner slow_1p08V_125C --results tests/cases/sim/wsd_scl_div2_slow_1p08V_125C.tcl, run 2026-12-17 by tclsh tests/cases/sim/make_fixtures.tcl; the netlist and results keys made relative to the project root by that script}
cell wsd_scl_div2
netlist tests/cases/sim/wsd_scl_div2_schematic.cdl
results tests/cases/sim/wsd_scl_div2_slow_1p08V_125C.tcl
tolerances {swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12}
measured {swing_V 0.400488 swing_q_V 0.400488 swing_qn_V 0.400488 supply_A 0.00162498 delay_rise_s 4.4701e-11 delay_fall_s 4.4701e-11 vbias_V 0.603355 tail_current_error 0.0833203}
checked {swing_V 0.40046 swing_q_V 0.40046 swing_qn_V 0.40046 supply_A 0.00162482 delay_rise_s 4.5361e-11 delay_fall_s 4.53459e-11 fmax_Hz 8843750000.0 fmax_fail_Hz 8851562500.0 vbias_V 0.603314 tail_current_error 0.0832133}
order {INFO {cross-check rise 44.70 ps, fall 44.70 ps; results rise 45.36 ps, fall 45.35 ps: rise and fall differ by less than their tolerance, so this bench cannot tell a swap of rise and fall apart (a symmetric cell)}}
toggle {tol_rel 0.01 dc_diff_V 0.400488 points {below 8755312500.0 above 8940078125.0 at_fmax 8843750000.0 at_fail 8851562500.0} verdicts {below {pass 1 mismatches 0 ratio 0.5218} above {pass 0 mismatches 0 ratio 0.4751} at_fmax {pass 1 mismatches 0 ratio 0.5000} at_fail {pass 0 mismatches 0 ratio 0.4981}}}
bias_check {sweep_count 1200 vbias_abs_V 0.002 tail_error_abs 0.01}
tail_current_errors {high 0.0833203 low 0.0833203}
levels {q_high 1.0444676000000017 qn_high 0.6439796999999999 i_high 0.001624980481299 q_low 0.6439796999999999 qn_low 1.0444676000000017 i_low 0.001624980481299}
event_rise {t_ck_s 1e-9 q_mid_V 0.8698176330270841 q_before_V 0.643979581615 q_delay_s 3.840508313264928e-11 qn_mid_V 0.8698176330270841 qn_before_V 1.0444677762800014 qn_delay_s 5.099691010391541e-11}
event_fall {t_ck_s 1e-9 q_mid_V 0.8698176330270841 q_before_V 1.0444677762800014 q_delay_s 5.099691010391541e-11 qn_mid_V 0.8698176330270841 qn_before_V 0.643979581615 qn_delay_s 3.840508313264928e-11}
status PASS
corner slow_1p08V_125C
