note {summary of flow/sim/crosscheck_scl.tcl --cell wsd_scl_latch --netlist tests/cases/sim/wsd_scl_latch_schematic.cdl --corner typ_1p20V_25C --results tests/cases/sim/wsd_scl_latch_typ_1p20V_25C.tcl, run 2026-12-18 by tclsh tests/cases/sim/make_fixtures.tcl; the netlist and results keys made relative to the project root by that script}
cell wsd_scl_latch
netlist tests/cases/sim/wsd_scl_latch_schematic.cdl
results tests/cases/sim/wsd_scl_latch_typ_1p20V_25C.tcl
tolerances {swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12}
measured {swing_V 0.382854 swing_q_V 0.382854 swing_qn_V 0.382854 supply_A 0.000752188 delay_rise_s 4.17643e-11 delay_fall_s 4.17643e-11 vbias_V 0.439828 tail_current_error 0.00291729}
checked {swing_V 0.38285 swing_q_V 0.38285 swing_qn_V 0.38285 supply_A 0.000752181 delay_rise_s 4.19223e-11 delay_fall_s 4.19223e-11 fmax_Hz 10121093750.0 fmax_fail_Hz 10132812500.0 vbias_V 0.439827 tail_current_error 0.002908}
order {INFO {cross-check rise 41.76 ps, fall 41.76 ps; results rise 41.92 ps, fall 41.92 ps: rise and fall differ by less than their tolerance, so this bench cannot tell a swap of rise and fall apart (a symmetric cell)}}
toggle {tol_rel 0.01 dc_diff_V 0.382854 points {below 10019882812.5 above 10234140625.0 at_fmax 10121093750.0 at_fail 10132812500.0} verdicts {below {pass 1 periods_wrong 0 mismatches 0 ratio 0.5280} above {pass 0 periods_wrong 0 mismatches 0 ratio 0.4684} at_fmax {pass 1 periods_wrong 0 mismatches 0 ratio 0.5016} at_fail {pass 0 periods_wrong 0 mismatches 0 ratio 0.4984}}}
bias_check {sweep_count 1200 vbias_abs_V 0.002 tail_error_abs 0.01}
tail_current_errors {high 0.00291729 low 0.00291729}
levels {q_high 1.1973707999999998 qn_high 0.8145169799999997 i_high 0.0007521879687175997 q_low 0.8145169799999997 qn_low 1.1973707999999998 i_low 0.0007521879687175997}
event_rise {t_ck_s 1e-9 q_mid_V 1.0059438531750056 q_before_V 0.8112813177500001 q_delay_s 3.42341879922623e-11 qn_mid_V 1.0059438531750056 qn_before_V 1.1934740316874997 qn_delay_s 4.9294483402427997e-11}
event_fall {t_ck_s 1e-9 q_mid_V 1.0059438531750056 q_before_V 1.1934740316874997 q_delay_s 4.9294483402427997e-11 qn_mid_V 1.0059438531750056 qn_before_V 0.8112813177500001 qn_delay_s 3.42341879922623e-11}
status PASS
corner typ_1p20V_25C
