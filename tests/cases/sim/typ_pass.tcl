note {synthetic results for tests/sim.test (made by hand in the form latch_sim.tcl writes; samples are the model's on the bench's default stimulus; the fmax_* records were written by a script from the toggle stimulus of flow/sim/sim_lib.tcl, with made-up output voltages and the model's bits)}
corner typ_1p20V_25C
netlist tests/cases/sim/synthetic
swing_V 0.362
swing_q_V 0.362
swing_qn_V 0.363
supply_A 2.807e-4
tclkq_rise_s 3.42e-11
tclkq_fall_s 3.42e-11
samples {1 0 0 0 0 1 1 1 0 1 1 1 1 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 1 1 1 1 0 0 0 1 1 1 1 1 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 0 1 1 1}
sample_times {2e-10 4.5e-10 7e-10 9.5e-10 1.2e-09 1.45e-09 1.7e-09 1.95e-09 2.2e-09 2.45e-09 2.7e-09 2.95e-09 3.2e-09 3.45e-09 3.7e-09 3.95e-09 4.2e-09 4.45e-09 4.7e-09 4.95e-09 5.2e-09 5.45e-09 5.7e-09 5.95e-09 6.2e-09 6.45e-09 6.7e-09 6.95e-09 7.2e-09 7.45e-09 7.7e-09 7.95e-09 8.2e-09 8.45e-09 8.7e-09 8.95e-09 9.2e-09 9.45e-09 9.7e-09 9.95e-09 1.02e-08 1.045e-08 1.07e-08 1.095e-08 1.12e-08 1.145e-08 1.17e-08 1.195e-08 1.22e-08 1.245e-08 1.27e-08 1.295e-08 1.32e-08 1.345e-08 1.37e-08 1.395e-08 1.42e-08 1.445e-08 1.47e-08 1.495e-08 1.52e-08 1.545e-08 1.57e-08 1.595e-08}
stimulus {period_s 1e-9 edge_s 20e-12 sample_lead_s 50e-12 d_bits {1 0 0 1 0 1 1 0 0 1 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0}}
ib_A 300e-6
load_F 10e-15
fmax_Hz 10121582031.25
fmax_fail_Hz 10131103515.625
fmax_amplitude_ratio 0.5003
fmax_resolution_Hz 9521484.375
fmax_search {lo_Hz 1e9 hi_Hz 40e9 steps 12 warmup_periods 12 count_periods 16 edge_per_period 0.1 lead_per_period 0.11 amplitude_ratio_min 0.50}
dc_levels_V {q_d1 1.19768 qn_d1 0.835177 q_d0 0.835177 qn_d0 1.19768}
dc_diff_V 0.362503
fmax_pass_run {f_Hz 10121582031.25 stimulus {period_s 9.879878431183367e-11 edge_s 9.879878431183368e-12 sample_lead_s 1.0867866274301703e-11 d_bits {1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1}} sample_times {1.27351633e-09 1.372315114e-09 1.471113898e-09 1.569912683e-09 1.668711467e-09 1.767510251e-09 1.866309036e-09 1.96510782e-09 2.063906604e-09 2.162705389e-09 2.261504173e-09 2.360302957e-09 2.459101742e-09 2.557900526e-09 2.65669931e-09 2.755498094e-09} samples {1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0} sample_vdiff_V {0.18330 -0.18137 0.18330 -0.18137 0.18330 -0.18137 0.18330 -0.18137 0.18330 -0.18137 0.18330 -0.18137 0.18330 -0.18137 0.18330 -0.18137} mismatches 0 amplitude_V 0.18137 ratio 0.500327}
fmax_fail_run {f_Hz 10131103515.625 stimulus {period_s 9.870593054919632e-11 edge_s 9.870593054919633e-12 sample_lead_s 1.0857652360411595e-11 d_bits {1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1}} sample_times {1.272319445e-09 1.371025375e-09 1.469731306e-09 1.568437236e-09 1.667143167e-09 1.765849098e-09 1.864555028e-09 1.963260959e-09 2.061966889e-09 2.16067282e-09 2.25937875e-09 2.358084681e-09 2.456790611e-09 2.555496542e-09 2.654202472e-09 2.752908403e-09} samples {1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0} sample_vdiff_V {0.18310 -0.18118 0.18310 -0.18118 0.18310 -0.18118 0.18310 -0.18118 0.18310 -0.18118 0.18310 -0.18118 0.18310 -0.18118 0.18310 -0.18118} mismatches 0 amplitude_V 0.18118 ratio 0.499803}
