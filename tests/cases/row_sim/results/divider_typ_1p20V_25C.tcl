note {results of flow/sim/row_bench.tcl --cell rsx_div2 --netlist tests/cases/row_sim/netlists/div2_frame.spice --subckt rsx_div2_frame --corner typ_1p20V_25C --rundir /work/main/build/tests/row_sim_fixtures/runs/divider/typ_1p20V_25C (a sandbox copy of the project with the test cells of tests/cases/row_sim/cells), run 2026-12-17 by tclsh tests/cases/row_sim/make_fixtures.tcl; netlist and model made relative to the project root}
cell rsx_div2
corner typ_1p20V_25C
netlist tests/cases/row_sim/netlists/div2_frame.spice
subckt rsx_div2_frame
bench divider
vdd_V 1.20
temp_C 25
model tests/cases/row_sim/cells/rsx_div2/rsx_div2.v
verdict pass
reason {}
notes {}
substrate_tied 1
outputs Q
load_F 5e-15
check_Hz 2e9
amplitude_ratio_min 0.50
clock_edge_s 3.1e-11
warmup_periods 8
count_periods 16
check_run {f_Hz 2e9 run divider_01 pass 1 mismatches 0 amplitude_V 1.20002 ratio 1.00002 sample_V {{-0.00002 1.20000 -0.00002 1.20000 -0.00002 1.20000 -0.00002 1.20000 -0.00002 1.20000 -0.00002 1.20000 -0.00002 1.20000 -0.00002 1.20000}} samples {{0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1}} model {{0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1}}}
fmax_Hz 6.08203e+09
fmax_fail_Hz 6.15625e+09
fmax_resolution_Hz 7.42188e+07
fmax_search {lo_Hz 2e9 hi_Hz 40e9 steps 9 warmup_periods 8 count_periods 16 amplitude_ratio_min 0.50 levels {0 / VDD (full-swing CMOS)}}
fmax_runs {{f_Hz 2e+09 pass 1 mismatches 0 ratio 1} {f_Hz 4e+10 pass 0 mismatches 9 ratio 0.00655} {f_Hz 2.1e+10 pass 0 mismatches 8 ratio 0.01282} {f_Hz 1.15e+10 pass 0 mismatches 8 ratio 0.007492} {f_Hz 6.75e+09 pass 0 mismatches 8 ratio 0.2658} {f_Hz 4.375e+09 pass 1 mismatches 0 ratio 0.9977} {f_Hz 5.5625e+09 pass 1 mismatches 0 ratio 0.7585} {f_Hz 6.15625e+09 pass 0 mismatches 8 ratio 0.4946} {f_Hz 5.85938e+09 pass 1 mismatches 0 ratio 0.6245} {f_Hz 6.00781e+09 pass 1 mismatches 0 ratio 0.5584} {f_Hz 6.08203e+09 pass 1 mismatches 0 ratio 0.5262}}
