note {results of flow/sim/row_bench.tcl --cell rsx_div2 --netlist tests/cases/row_sim/netlists/div2_frame.spice --subckt rsx_div2_frame --corner slow_1p08V_125C --rundir build/tests/row_sim_fixtures/runs/divider/slow_1p08V_125C (a sandbox copy of the project with the test cells of tests/cases/row_sim/cells), run 2026-12-18 by tclsh tests/cases/row_sim/make_fixtures.tcl; netlist and model made relative to the project root}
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
model_edge {tol_s 20e-12 runs {{f_Hz 2e+09 run divider_01 pass 1 why {} outputs {{output Q windows 16 rise_s 1.07716e-10 fall_s 2.02945e-10 edges rise}}} {f_Hz 1e+09 run edge_01 pass 1 why {} outputs {{output Q windows 16 rise_s 1.07854e-10 fall_s 2.03813e-10 edges rise}}}}}
fmax_Hz 3.07422e+09
fmax_fail_Hz 3.09375e+09
fmax_resolution_Hz 1.95312e+07
fmax_search {lo_Hz 2e9 hi_Hz 12e9 steps 9 warmup_periods 16 count_periods 16 load_F 10e-15 clock_edge_2080_period 0.10 crossing_vdd 0.50 high_vdd 0.90 low_vdd 0.10}
fmax_runs {{f_Hz 2e+09 run toggle_01 pass 1 why {} outputs {{output Q crossings 16 high_min_vdd 1.0029 low_max_vdd 0.0008}}} {f_Hz 1.2e+10 run toggle_02 pass 0 why {Q: period 1 of 16 (1.3750 .. 1.4583 ns): 0 crossings of 50 % of VDD, not 1} outputs {{output Q crossings 0 high_min_vdd {} low_max_vdd {}}}} {f_Hz 7e+09 run toggle_03 pass 0 why {Q: period 1 of 16 (2.3571 .. 2.5000 ns): 0 crossings of 50 % of VDD, not 1} outputs {{output Q crossings 0 high_min_vdd {} low_max_vdd {}}}} {f_Hz 4.5e+09 run toggle_04 pass 0 why {Q: period 1 of 16 (3.6667 .. 3.8889 ns): 0 crossings of 50 % of VDD, not 1} outputs {{output Q crossings 0 high_min_vdd {} low_max_vdd {}}}} {f_Hz 3.25e+09 run toggle_05 pass 0 why {Q: period 2 of 16 (5.3846 .. 5.6923 ns): Q falls but stays at 15.8 % of VDD before the next rising clock edge, above 10 %} outputs {{output Q crossings 16 high_min_vdd 1.0013 low_max_vdd 0.1575}}} {f_Hz 2.625e+09 run toggle_06 pass 1 why {} outputs {{output Q crossings 16 high_min_vdd 1.0031 low_max_vdd 0.0152}}} {f_Hz 2.9375e+09 run toggle_07 pass 1 why {} outputs {{output Q crossings 16 high_min_vdd 1.0025 low_max_vdd 0.0578}}} {f_Hz 3.09375e+09 run toggle_08 pass 0 why {Q: period 2 of 16 (5.6566 .. 5.9798 ns): Q falls but stays at 10.0 % of VDD before the next rising clock edge, above 10 %} outputs {{output Q crossings 16 high_min_vdd 1.0019 low_max_vdd 0.1003}}} {f_Hz 3.01562e+09 run toggle_09 pass 1 why {} outputs {{output Q crossings 16 high_min_vdd 1.0022 low_max_vdd 0.0771}}} {f_Hz 3.05469e+09 run toggle_10 pass 1 why {} outputs {{output Q crossings 16 high_min_vdd 1.0021 low_max_vdd 0.0882}}} {f_Hz 3.07422e+09 run toggle_11 pass 1 why {} outputs {{output Q crossings 16 high_min_vdd 1.002 low_max_vdd 0.0941}}}}
