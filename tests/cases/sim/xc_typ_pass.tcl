note {synthetic cross-check summary for tests/sim.test (made by hand in the form crosscheck_latch.tcl writes, toggle values from a real run; checked equals typ_pass.tcl)}
netlist tests/cases/sim/synthetic
results tests/cases/sim/typ_pass.tcl
tolerances {swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12}
measured {swing_V 0.3621 swing_q_V 0.3621 swing_qn_V 0.3628 supply_A 2.806e-4 tclkq_rise_s 3.38e-11 tclkq_fall_s 3.40e-11}
checked {swing_V 0.362 swing_q_V 0.362 swing_qn_V 0.363 supply_A 2.807e-4 tclkq_rise_s 3.42e-11 tclkq_fall_s 3.42e-11 fmax_Hz 10121582031.25 fmax_fail_Hz 10131103515.625}
order {INFO {rise and fall differ by less than their tolerance}}
toggle {tol_rel 0.01 dc_diff_V 0.362503 points {below 10020366210.9375 above 10232414550.78125 at_fmax 10121582031.25 at_fail 10131103515.625} verdicts {below {pass 1 mismatches 0 ratio 0.5058} above {pass 0 mismatches 0 ratio 0.4947} at_fmax {pass 1 mismatches 0 ratio 0.5005} at_fail {pass 0 mismatches 0 ratio 0.4999}}}
status PASS
corner typ_1p20V_25C
