note {synthetic results for tests/sim.test (made by hand in the form latch_sim.tcl writes; samples are the model's on the bench's default stimulus; the fmax_* records were written by a script from the toggle stimulus of flow/sim/sim_lib.tcl, with made-up output voltages and the model's bits)}
corner slow_1p08V_125C
netlist tests/cases/sim/synthetic
swing_V 0.347
swing_q_V 0.347
swing_qn_V 0.348
supply_A 2.476e-4
tclkq_rise_s 2.99e-11
tclkq_fall_s 2.99e-11
samples {1 0 0 0 0 1 1 1 0 1 1 1 1 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 1 1 1 1 0 0 0 1 1 1 1 1 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 0 1 1 1}
sample_times {2e-10 4.5e-10 7e-10 9.5e-10 1.2e-09 1.45e-09 1.7e-09 1.95e-09 2.2e-09 2.45e-09 2.7e-09 2.95e-09 3.2e-09 3.45e-09 3.7e-09 3.95e-09 4.2e-09 4.45e-09 4.7e-09 4.95e-09 5.2e-09 5.45e-09 5.7e-09 5.95e-09 6.2e-09 6.45e-09 6.7e-09 6.95e-09 7.2e-09 7.45e-09 7.7e-09 7.95e-09 8.2e-09 8.45e-09 8.7e-09 8.95e-09 9.2e-09 9.45e-09 9.7e-09 9.95e-09 1.02e-08 1.045e-08 1.07e-08 1.095e-08 1.12e-08 1.145e-08 1.17e-08 1.195e-08 1.22e-08 1.245e-08 1.27e-08 1.295e-08 1.32e-08 1.345e-08 1.37e-08 1.395e-08 1.42e-08 1.445e-08 1.47e-08 1.495e-08 1.52e-08 1.545e-08 1.57e-08 1.595e-08}
stimulus {period_s 1e-9 edge_s 20e-12 sample_lead_s 50e-12 d_bits {1 0 0 1 0 1 1 0 0 1 1 1 1 1 0 0 0 1 1 0 1 1 1 0 1 0 1 0 0 0 0 1 0}}
ib_A 300e-6
load_F 10e-15
fmax_Hz 9359863281.25
fmax_fail_Hz 9369384765.625
fmax_amplitude_ratio 0.5002
fmax_resolution_Hz 9521484.375
fmax_search {lo_Hz 1e9 hi_Hz 40e9 steps 12 warmup_periods 12 count_periods 16 edge_per_period 0.1 lead_per_period 0.11 amplitude_ratio_min 0.50}
dc_levels_V {q_d1 1.07771 qn_d1 0.730148 q_d0 0.730148 qn_d0 1.07771}
dc_diff_V 0.347562
fmax_pass_run {f_Hz 9359863281.25 stimulus {period_s 1.0683916740570713e-10 edge_s 1.0683916740570713e-11 sample_lead_s 1.1752308414627784e-11 d_bits {1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1}} sample_times {1.377156868e-09 1.483996035e-09 1.590835203e-09 1.69767437e-09 1.804513537e-09 1.911352705e-09 2.018191872e-09 2.12503104e-09 2.231870207e-09 2.338709375e-09 2.445548542e-09 2.552387709e-09 2.659226877e-09 2.766066044e-09 2.872905212e-09 2.979744379e-09} samples {1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0} sample_vdiff_V {0.17560 -0.17385 0.17560 -0.17385 0.17560 -0.17385 0.17560 -0.17385 0.17560 -0.17385 0.17560 -0.17385 0.17560 -0.17385 0.17560 -0.17385} mismatches 0 amplitude_V 0.17385 ratio 0.500199}
fmax_fail_run {f_Hz 9369384765.625 stimulus {period_s 1.0673059384527191e-10 edge_s 1.0673059384527191e-11 sample_lead_s 1.174036532297991e-11 d_bits {1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1}} sample_times {1.375757355e-09 1.482487949e-09 1.589218542e-09 1.695949136e-09 1.80267973e-09 1.909410324e-09 2.016140918e-09 2.122871512e-09 2.229602105e-09 2.336332699e-09 2.443063293e-09 2.549793887e-09 2.656524481e-09 2.763255075e-09 2.869985668e-09 2.976716262e-09} samples {1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0} sample_vdiff_V {0.17540 -0.17366 0.17540 -0.17366 0.17540 -0.17366 0.17540 -0.17366 0.17540 -0.17366 0.17540 -0.17366 0.17540 -0.17366 0.17540 -0.17366} mismatches 0 amplitude_V 0.17366 ratio 0.499652}
