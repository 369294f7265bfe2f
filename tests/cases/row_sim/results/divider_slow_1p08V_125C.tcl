note {results of flow/sim/row_bench.tcl --cell rsx_div2 --netlist tests/cases/row_sim/netlists/div2_frame.spice --subckt rsx_div2_frame --corner slow_1p08V_125C --rundir /work/main/build/tests/row_sim_fixtures/runs/divider/slow_1p08V_125C (a sandbox copy of the project with the test cells of tests/cases/row_sim/cells), run 2026-12-17 by tclsh tests/cases/row_sim/make_fixtures.tcl; netlist and model made relative to the project root}
cell rsx_div2
corner slow_1p08V_125C
netlist tests/cases/row_sim/netlists/div2_frame.spice
subckt rsx_div2_frame
bench divider
vdd_V 1.08
temp_C 125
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
check_run {f_Hz 2e9 run divider_01 pass 1 mismatches 0 amplitude_V 1.08004 ratio 1.00004 sample_V {{-0.00004 1.08000 -0.00004 1.08000 -0.00004 1.08000 -0.00004 1.08000 -0.00004 1.08000 -0.00004 1.08000 -0.00004 1.08000 -0.00004 1.08000}} samples {{0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1}} model {{0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1}}}
fmax_Hz 4.07812e+09
fmax_fail_Hz 4.15234e+09
fmax_resolution_Hz 7.42188e+07
fmax_search {lo_Hz 2e9 hi_Hz 40e9 steps 9 warmup_periods 8 count_periods 16 amplitude_ratio_min 0.50 levels {0 / VDD (full-swing CMOS)}}
fmax_runs {{f_Hz 2e+09 pass 1 mismatches 0 ratio 1} {f_Hz 4e+10 pass 0 mismatches 8 ratio 0.001926} {f_Hz 2.1e+10 pass 0 mismatches 8 ratio 0.006287} {f_Hz 1.15e+10 pass 0 mismatches 7 ratio 0.01278} {f_Hz 6.75e+09 pass 0 mismatches 8 ratio 0.002333} {f_Hz 4.375e+09 pass 0 mismatches 8 ratio 0.3775} {f_Hz 3.1875e+09 pass 1 mismatches 0 ratio 0.9782} {f_Hz 3.78125e+09 pass 1 mismatches 0 ratio 0.7239} {f_Hz 4.07812e+09 pass 1 mismatches 0 ratio 0.5416} {f_Hz 4.22656e+09 pass 0 mismatches 8 ratio 0.4572} {f_Hz 4.15234e+09 pass 0 mismatches 8 ratio 0.4988}}
