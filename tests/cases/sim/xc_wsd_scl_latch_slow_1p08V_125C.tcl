note {summary of flow/sim/crosscheck_scl.tcl --cell wsd_scl_latch --netlist tests/cases/sim/wsd_scl_latch_schematic.cdl --corner slow_1p08V_125C --results tests/cases/sim/wsd_scl_latch_slow_1p08V_125C.tcl, run 2026-12-17 by tclsh tests/cases/sim/make_fixtures.tcl; the netlist and results keys made relative to the project root by that script}
cell wsd_scl_latch
netlist tests/cases/sim/wsd_scl_latch_schematic.cdl
results tests/cases/sim/wsd_scl_latch_slow_1p08V_125C.tcl
tolerances {swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12}
measured {swing_V 0.409491 swing_q_V 0.409491 swing_qn_V 0.409491 supply_A 0.000794859 delay_rise_s 3.78011e-11 delay_fall_s 3.78011e-11 vbias_V 0.603355 tail_current_error 0.0598113}
checked {swing_V 0.409454 swing_q_V 0.409454 swing_qn_V 0.409454 supply_A 0.000794772 delay_rise_s 3.77949e-11 delay_fall_s 3.77949e-11 fmax_Hz 8796875000.0 fmax_fail_Hz 8804687500.0 vbias_V 0.603314 tail_current_error 0.059696}
order {INFO {cross-check rise 37.80 ps, fall 37.80 ps; results rise 37.79 ps, fall 37.79 ps: rise and fall differ by less than their tolerance, so this bench cannot tell a swap of rise and fall apart (a symmetric cell)}}
toggle {tol_rel 0.01 dc_diff_V 0.409491 points {below 8708906250.0 above 8892734375.0 at_fmax 8796875000.0 at_fail 8804687500.0} verdicts {below {pass 1 mismatches 0 ratio 0.5211} above {pass 0 mismatches 0 ratio 0.4768} at_fmax {pass 1 mismatches 0 ratio 0.5004} at_fail {pass 0 mismatches 0 ratio 0.4986}}}
bias_check {sweep_count 1200 vbias_abs_V 0.002 tail_error_abs 0.01}
tail_current_errors {high 0.0598113 low 0.0598113}
levels {q_high 1.0666045999999991 qn_high 0.6571131400000001 i_high 0.0007948585111996001 q_low 0.6571131400000001 qn_low 1.0666045999999991 i_low 0.0007948585111996001}
event_rise {t_ck_s 1e-9 q_mid_V 0.8618588700000063 q_before_V 0.64443827969375 q_delay_s 3.379669353488807e-11 qn_mid_V 0.8618588700000063 qn_before_V 1.044152130875 qn_delay_s 4.180543048393767e-11}
event_fall {t_ck_s 1e-9 q_mid_V 0.8618588700000063 q_before_V 1.044152130875 q_delay_s 4.180543048393767e-11 qn_mid_V 0.8618588700000063 qn_before_V 0.64443827969375 qn_delay_s 3.379669353488807e-11}
status PASS
corner slow_1p08V_125C
