note {synthetic cross-check summary for tests/sim.test (made by hand in the form crosscheck_latch.tcl writes; checked equals slow_pass.tcl)}
netlist tests/cases/sim/synthetic
results tests/cases/sim/slow_pass.tcl
tolerances {swing_rel 0.05 supply_rel 0.05 delay_rel 0.15 delay_abs_s 3e-12}
measured {swing_V 0.3468 swing_q_V 0.3468 swing_qn_V 0.3477 supply_A 2.475e-4 tclkq_rise_s 2.91e-11 tclkq_fall_s 2.95e-11}
checked {swing_V 0.347 swing_q_V 0.347 swing_qn_V 0.348 supply_A 2.476e-4 tclkq_rise_s 2.99e-11 tclkq_fall_s 2.99e-11}
order {INFO {rise and fall differ by less than their tolerance}}
status PASS
corner slow_1p08V_125C
