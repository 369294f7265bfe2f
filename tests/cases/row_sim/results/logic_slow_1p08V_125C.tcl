note {results of flow/sim/row_bench.tcl --cell wsd_inv_1 --netlist tests/cases/row_sim/netlists/inv_frame.spice --subckt wsd_inv_1_frame --corner slow_1p08V_125C --rundir build/tests/row_sim_fixtures/runs/logic/slow_1p08V_125C (a sandbox copy of the project with the test cells of tests/cases/row_sim/cells), run 2026-12-17 by tclsh tests/cases/row_sim/make_fixtures.tcl; netlist and model made relative to the project root}
cell wsd_inv_1
corner slow_1p08V_125C
netlist tests/cases/row_sim/netlists/inv_frame.spice
subckt wsd_inv_1_frame
bench logic
vdd_V 1.08
temp_C 125
model cells/wsd_inv_1/wsd_inv_1.v
verdict pass
reason {}
notes {}
substrate_tied 1
inputs A
outputs Y
load_F 5e-15
input_edge_2080_s 18.6e-12
hold_s 500e-12
tolerance_V 0.108
states {0 1 0}
sample_times_s {4.8e-10 9.8e-10 1.48e-09}
model_samples {1 0 1}
sample_V {1.080000 0.000001 1.080000}
samples 3
worst_error_V 1e-06
worst_sample {sample 1 output Y state 1 model 0 volts 0.000001}
arcs {{input A output Y out_edge fall events 1 delay_min_s 4.25277e-11 delay_max_s 4.25277e-11 transition_min_s 3.50107e-11 transition_max_s 3.50107e-11} {input A output Y out_edge rise events 1 delay_min_s 4.72688e-11 delay_max_s 4.72688e-11 transition_min_s 4.41594e-11 transition_max_s 4.41594e-11}}
arc_events {{state 1 input A in_edge rise output Y out_edge fall t_s 5e-10 delay_s 4.25277e-11 transition_s 3.50107e-11} {state 2 input A in_edge fall output Y out_edge rise t_s 1e-09 delay_s 4.72688e-11 transition_s 4.41594e-11}}
