note {synthetic results for tests/sim.test (made by hand in the form latch_sim.tcl writes; samples are the model's on the bench's default stimulus)}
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
