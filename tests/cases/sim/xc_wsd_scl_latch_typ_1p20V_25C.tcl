note {summary of flow/sim/crosscheck_scl.tcl --cell wsd_scl_latch --netlist tests/cases/sim/wsd_scl_latch_schematic.cdl --corner typ_1p20V_25C --results tests/cases/sim/wsd_scl_latch_typ_1p20V_25C.tcl, run 2026-12-17 by tclsh tests/cases/sim/make_fixtures.tcl; the netlist and results keys made relative to the project root by that script}
cell wsd_scl_latch
netlist tests/cases/sim/wsd_scl_latch_schematic.cdl
results tests/cases/sim/wsd_scl_latch_typ_1p20V_25C.tcl
tolerances {swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12}
measured {swing_V 0.362503 swing_q_V 0.362503 swing_qn_V 0.362503 supply_A 0.000280717 delay_rise_s 4.90371e-11 delay_fall_s 4.90371e-11}
checked {swing_V 0.362503 swing_q_V 0.362503 swing_qn_V 0.362503 supply_A 0.000280717 delay_rise_s 4.95183e-11 delay_fall_s 4.95183e-11 fmax_Hz 7125000000.0 fmax_fail_Hz 7132812500.0}
order {INFO {cross-check rise 49.04 ps, fall 49.04 ps; results rise 49.52 ps, fall 49.52 ps: rise and fall differ by less than their tolerance, so this bench cannot tell a swap of rise and fall apart (a symmetric cell)}}
toggle {tol_rel 0.01 dc_diff_V 0.362503 points {below 7053750000.0 above 7204140625.0 at_fmax 7125000000.0 at_fail 7132812500.0} verdicts {below {pass 1 mismatches 0 ratio 0.5134} above {pass 0 mismatches 0 ratio 0.4874} at_fmax {pass 1 mismatches 0 ratio 0.5012} at_fail {pass 0 mismatches 0 ratio 0.4999}}}
levels {q_high 1.197680199999999 qn_high 0.835177399999999 i_high 0.0002807174650000001 q_low 0.835177399999999 qn_low 1.197680199999999 i_low 0.0002807174650000001}
event_rise {t_ck_s 1e-9 q_mid_V 1.0164288206989596 q_before_V 0.8337608531374999 q_delay_s 4.219115378647198e-11 qn_mid_V 1.0164288206989596 qn_before_V 1.1924542930625 qn_delay_s 5.588305490949494e-11}
event_fall {t_ck_s 1e-9 q_mid_V 1.0164288206989596 q_before_V 1.1924542930625 q_delay_s 5.588305490949494e-11 qn_mid_V 1.0164288206989596 qn_before_V 0.8337608531374999 qn_delay_s 4.219115378647198e-11}
status PASS
corner typ_1p20V_25C
