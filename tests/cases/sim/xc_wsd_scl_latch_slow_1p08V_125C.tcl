note {summary of flow/sim/crosscheck_scl.tcl --cell wsd_scl_latch --netlist tests/cases/sim/wsd_scl_latch_schematic.cdl --corner slow_1p08V_125C --results tests/cases/sim/wsd_scl_latch_slow_1p08V_125C.tcl, run 2026-12-18 by tclsh tests/cases/sim/make_fixtures.tcl; the netlist and results keys made relative to the project root by that script}
cell wsd_scl_latch
netlist tests/cases/sim/wsd_scl_latch_schematic.cdl
results tests/cases/sim/wsd_scl_latch_slow_1p08V_125C.tcl
tolerances {swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12}
measured {swing_V 0.402914 swing_q_V 0.402914 swing_qn_V 0.402914 supply_A 0.000762564 delay_rise_s 4.1949e-11 delay_fall_s 4.1949e-11 vbias_V 0.486077 tail_current_error 0.0167524}
checked {swing_V 0.402898 swing_q_V 0.402898 swing_qn_V 0.402898 supply_A 0.000762532 delay_rise_s 4.18405e-11 delay_fall_s 4.18405e-11 fmax_Hz 9007812500.0 fmax_fail_Hz 9019531250.0 vbias_V 0.486069 tail_current_error 0.0167093}
order {INFO {cross-check rise 41.95 ps, fall 41.95 ps; results rise 41.84 ps, fall 41.84 ps: rise and fall differ by less than their tolerance, so this bench cannot tell a swap of rise and fall apart (a symmetric cell)}}
toggle {tol_rel 0.01 dc_diff_V 0.402914 points {below 8917734375.0 above 9109726562.5 at_fmax 9007812500.0 at_fail 9019531250.0} verdicts {below {pass 1 periods_wrong 0 mismatches 0 ratio 0.5284} above {pass 0 periods_wrong 0 mismatches 0 ratio 0.4709} at_fmax {pass 1 periods_wrong 0 mismatches 0 ratio 0.5030} at_fail {pass 0 periods_wrong 0 mismatches 0 ratio 0.4996}}}
bias_check {sweep_count 1200 vbias_abs_V 0.002 tail_error_abs 0.01}
tail_current_errors {high 0.0167524 low 0.0167524}
levels {q_high 1.072180000000001 qn_high 0.6692655900000006 i_high 0.0007625642859073997 q_low 0.6692655900000006 qn_low 1.072180000000001 i_low 0.0007625642859073997}
event_rise {t_ck_s 1e-9 q_mid_V 0.8707227966427049 q_before_V 0.6713162403750003 q_delay_s 3.590598722417135e-11 qn_mid_V 0.8707227966427049 qn_before_V 1.0577650656249995 qn_delay_s 4.799197000354348e-11}
event_fall {t_ck_s 1e-9 q_mid_V 0.8707227966427049 q_before_V 1.0577650656249995 q_delay_s 4.799197000354348e-11 qn_mid_V 0.8707227966427049 qn_before_V 0.6713162403750003 qn_delay_s 3.590598722417135e-11}
status PASS
corner slow_1p08V_125C
