note {summary of flow/sim/crosscheck_scl.tcl --cell wsd_scl_div2 --netlist tests/cases/sim/wsd_scl_div2_schematic.cdl --corner slow_1p08V_125C --results tests/cases/sim/wsd_scl_div2_slow_1p08V_125C.tcl, run 2026-12-18 by tclsh tests/cases/sim/make_fixtures.tcl; the netlist and results keys made relative to the project root by that script}
cell wsd_scl_div2
netlist tests/cases/sim/wsd_scl_div2_schematic.cdl
results tests/cases/sim/wsd_scl_div2_slow_1p08V_125C.tcl
tolerances {swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12}
measured {swing_V 0.387094 swing_q_V 0.387094 swing_qn_V 0.387094 supply_A 0.00153872 delay_rise_s 4.9254e-11 delay_fall_s 4.9254e-11 vbias_V 0.486077 tail_current_error 0.0258141}
checked {swing_V 0.387081 swing_q_V 0.387081 swing_qn_V 0.387081 supply_A 0.00153866 delay_rise_s 5.03343e-11 delay_fall_s 5.02839e-11 fmax_Hz 9078125000.0 fmax_fail_Hz 9089843750.0 vbias_V 0.486069 tail_current_error 0.0257733}
order {INFO {cross-check rise 49.25 ps, fall 49.25 ps; results rise 50.33 ps, fall 50.28 ps: rise and fall differ by less than their tolerance, so this bench cannot tell a swap of rise and fall apart (a symmetric cell)}}
toggle {tol_rel 0.01 dc_diff_V 0.387094 points {below 8987343750.0 above 9180742187.5 at_fmax 9078125000.0 at_fail 9089843750.0} verdicts {below {pass 1 periods_wrong 0 mismatches 0 ratio 0.5298} above {pass 0 periods_wrong 0 mismatches 0 ratio 0.4638} at_fmax {pass 1 periods_wrong 0 mismatches 0 ratio 0.5010} at_fail {pass 0 periods_wrong 0 mismatches 0 ratio 0.4970}}}
bias_check {sweep_count 1200 vbias_abs_V 0.002 tail_error_abs 0.01}
tail_current_errors {high 0.0258141 low 0.0258141}
levels {q_high 1.0580657000000009 qn_high 0.6709722000000006 i_high 0.0015387211 q_low 0.6709722000000006 qn_low 1.0580657000000009 i_low 0.0015387211}
event_rise {t_ck_s 1e-9 q_mid_V 0.8731965451052072 q_before_V 0.6709721776830014 q_delay_s 3.947057678855292e-11 qn_mid_V 0.8731965451052072 qn_before_V 1.0580660071700003 qn_delay_s 5.903734256529633e-11}
event_fall {t_ck_s 1e-9 q_mid_V 0.8731965451052072 q_before_V 1.0580660071700003 q_delay_s 5.903734256529633e-11 qn_mid_V 0.8731965451052072 qn_before_V 0.6709721776830014 qn_delay_s 3.947057678855292e-11}
status PASS
corner slow_1p08V_125C
