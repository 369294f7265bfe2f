note {synthetic cross-check summary for tests/sim.test (made by hand in the form crosscheck_latch.tcl writes, toggle values from a real run; checked equals slow_pass.tcl)}
netlist tests/cases/sim/synthetic
results tests/cases/sim/slow_pass.tcl
tolerances {swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12}
measured {swing_V 0.3468 swing_q_V 0.3468 swing_qn_V 0.3477 supply_A 2.475e-4 tclkq_rise_s 2.91e-11 tclkq_fall_s 2.95e-11}
checked {swing_V 0.347 swing_q_V 0.347 swing_qn_V 0.348 supply_A 2.476e-4 tclkq_rise_s 2.99e-11 tclkq_fall_s 2.99e-11 fmax_Hz 9359863281.25 fmax_fail_Hz 9369384765.625}
order {INFO {rise and fall differ by less than their tolerance}}
toggle {tol_rel 0.01 dc_diff_V 0.347558 points {below 9266264648.4375 above 9463078613.28125 at_fmax 9359863281.25 at_fail 9369384765.625} verdicts {below {pass 1 mismatches 0 ratio 0.5054} above {pass 0 mismatches 0 ratio 0.4949} at_fmax {pass 1 mismatches 0 ratio 0.5004} at_fail {pass 0 mismatches 0 ratio 0.4998}}}
status PASS
corner slow_1p08V_125C
