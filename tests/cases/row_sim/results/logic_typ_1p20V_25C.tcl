note {results of flow/sim/row_bench.tcl --cell wsd_inv_1 --netlist tests/cases/row_sim/netlists/inv_frame.spice --subckt wsd_inv_1_frame --corner typ_1p20V_25C --rundir build/tests/row_sim_fixtures/runs/logic/typ_1p20V_25C (a sandbox copy of the project with the test cells of tests/cases/row_sim/cells), run 2026-12-17 by tclsh tests/cases/row_sim/make_fixtures.tcl; netlist and model made relative to the project root}
cell wsd_inv_1
corner typ_1p20V_25C
netlist tests/cases/row_sim/netlists/inv_frame.spice
subckt wsd_inv_1_frame
bench logic
vdd_V 1.20
temp_C 25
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
tolerance_V 0.12
states {0 1 0}
sample_times_s {4.8e-10 9.8e-10 1.48e-09}
model_samples {1 0 1}
sample_V {1.200000 0.000000 1.200000}
samples 3
worst_error_V 0
worst_sample {sample 0 output Y state 0 model 1 volts 1.200000}
arcs {{input A output Y out_edge fall events 1 delay_min_s 2.86959e-11 delay_max_s 2.86959e-11 transition_min_s 2.10012e-11 transition_max_s 2.10012e-11} {input A output Y out_edge rise events 1 delay_min_s 3.26133e-11 delay_max_s 3.26133e-11 transition_min_s 2.8407e-11 transition_max_s 2.8407e-11}}
arc_events {{state 1 input A in_edge rise output Y out_edge fall t_s 5e-10 delay_s 2.86959e-11 transition_s 2.10012e-11} {state 2 input A in_edge fall output Y out_edge rise t_s 1e-09 delay_s 3.26133e-11 transition_s 2.8407e-11}}
