note {results of flow/sim/row_bench.tcl --cell rsx_div2 --netlist tests/cases/row_sim/netlists/div2_frame.spice --subckt rsx_div2_frame --corner slow_1p08V_125C --rundir build/tests/row_sim_fixtures/runs/divider/slow_1p08V_125C (a sandbox copy of the project with the test cells of tests/cases/row_sim/cells), run 2026-12-17 by tclsh tests/cases/row_sim/make_fixtures.tcl; netlist and model made relative to the project root}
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
spacing_tol_T 0.1
clock_edge_s 3.1e-11
warmup_periods 16
count_periods 16
check_run {f_Hz 2e9 run divider_01 pass 1 divides 1 why {} phases {{output Q divides 1 crossings 17 rises 9 falls 8 spacing_min_s 1e-09 spacing_max_s 1e-09 rise_offset_s 1.07716e-10 fall_offset_s 2.02945e-10 offset_s 1.5533e-10 sample_offset_s 4.0533e-10}} mismatches 0 amplitude_V 1.08018 ratio 1.00017 sample_times_s {{8.655330349e-09 9.155330349e-09 9.655330349e-09 1.015533035e-08 1.065533035e-08 1.115533035e-08 1.165533035e-08 1.215533035e-08 1.265533035e-08 1.315533035e-08 1.365533035e-08 1.415533035e-08 1.465533035e-08 1.515533035e-08 1.565533035e-08 1.615533035e-08}} sample_V {{1.08014 -0.00004 1.08014 -0.00004 1.08014 -0.00004 1.08014 -0.00004 1.08014 -0.00004 1.08014 -0.00004 1.08014 -0.00004 1.08014 -0.00004}} samples {{1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0}} model {{1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0}}}
clock_to_output {{output Q rise_s 1.07716e-10 fall_s 2.02945e-10}}
fmax_Hz 4.67188e+09
fmax_fail_Hz 4.74609e+09
fmax_resolution_Hz 7.42188e+07
fmax_search {lo_Hz 2e9 hi_Hz 40e9 steps 9 warmup_periods 16 count_periods 16 amplitude_ratio_min 0.50 spacing_tol_T 0.1 levels {0 / VDD (full-swing CMOS)} sampling {midway between the output's transitions, from its crossings of VDD/2}}
fmax_runs {{f_Hz 2e+09 pass 1 divides 1 mismatches 0 ratio 1 sample_offset_s 4.0533e-10} {f_Hz 4e+10 pass 0 divides 0 why {Q: the window's start to the first rise crossing is 16.438 periods, more than 2 + 0.1: it stops toggling}} {f_Hz 2.1e+10 pass 0 divides 0 why {Q: rise crossings 0.7916 and 1.426 ns are 13.330 periods apart, not 2 +- 0.1}} {f_Hz 1.15e+10 pass 0 divides 0 why {Q: rise crossings 1.397 and 2.005 ns are 6.988 periods apart, not 2 +- 0.1}} {f_Hz 6.75e+09 pass 0 divides 0 why {Q: the output does not cross VDD/2 after settling}} {f_Hz 4.375e+09 pass 1 divides 1 mismatches 0 ratio 0.7054 sample_offset_s 2.99666e-11} {f_Hz 5.5625e+09 pass 0 divides 0 why {Q: the output does not cross VDD/2 after settling}} {f_Hz 4.96875e+09 pass 0 divides 0 why {Q: the output does not cross VDD/2 after settling}} {f_Hz 4.67188e+09 pass 1 divides 1 mismatches 0 ratio 0.5358 sample_offset_s 3.26126e-11} {f_Hz 4.82031e+09 pass 0 divides 0 why {Q: the output does not cross VDD/2 after settling}} {f_Hz 4.74609e+09 pass 0 divides 0 why {Q: the output does not cross VDD/2 after settling}}}
