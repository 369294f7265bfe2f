note {results of flow/sim/row_bench.tcl --cell rsx_div2 --netlist tests/cases/row_sim/netlists/div2_frame.spice --subckt rsx_div2_frame --corner typ_1p20V_25C --rundir build/tests/row_sim_fixtures/runs/divider/typ_1p20V_25C (a sandbox copy of the project with the test cells of tests/cases/row_sim/cells), run 2026-12-18 by tclsh tests/cases/row_sim/make_fixtures.tcl; netlist and model made relative to the project root}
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
spacing_tol_T 0.1
clock_edge_s 3.1e-11
warmup_periods 16
count_periods 16
check_run {f_Hz 2e9 run divider_01 pass 1 divides 1 why {} phases {{output Q divides 1 crossings 17 rises 9 falls 8 spacing_min_s 1e-09 spacing_max_s 1e-09 rise_offset_s 7.11338e-11 fall_offset_s 1.31984e-10 offset_s 1.01559e-10 sample_offset_s 3.51559e-10}} mismatches 0 amplitude_V 1.20025 ratio 1.00021 sample_times_s {{8.6015589e-09 9.1015589e-09 9.6015589e-09 1.01015589e-08 1.06015589e-08 1.11015589e-08 1.16015589e-08 1.21015589e-08 1.26015589e-08 1.31015589e-08 1.36015589e-08 1.41015589e-08 1.46015589e-08 1.51015589e-08 1.56015589e-08 1.61015589e-08}} sample_V {{1.20022 -0.00003 1.20022 -0.00003 1.20022 -0.00003 1.20022 -0.00003 1.20022 -0.00003 1.20022 -0.00003 1.20022 -0.00003 1.20022 -0.00003}} samples {{1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0}} model {{1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0}}}
clock_to_output {{output Q rise_s 7.11338e-11 fall_s 1.31984e-10}}
model_edge {tol_s 20e-12 runs {{f_Hz 2e+09 run divider_01 pass 1 why {} outputs {{output Q windows 16 rise_s 7.11338e-11 fall_s 1.31984e-10 edges rise}}} {f_Hz 1e+09 run edge_01 pass 1 why {} outputs {{output Q windows 16 rise_s 7.0891e-11 fall_s 1.32044e-10 edges rise}}}}}
fmax_Hz 4.94922e+09
fmax_fail_Hz 4.96875e+09
fmax_resolution_Hz 1.95312e+07
fmax_search {lo_Hz 2e9 hi_Hz 12e9 steps 9 warmup_periods 16 count_periods 16 load_F 10e-15 clock_edge_2080_period 0.10 crossing_vdd 0.50 high_vdd 0.90 low_vdd 0.10}
fmax_runs {{f_Hz 2e+09 run toggle_01 pass 1 why {} outputs {{output Q crossings 16 high_min_vdd 1.0023 low_max_vdd -0.0}}} {f_Hz 1.2e+10 run toggle_02 pass 0 why {Q: period 1 of 16 (1.3750 .. 1.4583 ns): 0 crossings of 50 % of VDD, not 1} outputs {{output Q crossings 0 high_min_vdd {} low_max_vdd {}}}} {f_Hz 7e+09 run toggle_03 pass 0 why {Q: period 1 of 16 (2.3571 .. 2.5000 ns): 0 crossings of 50 % of VDD, not 1} outputs {{output Q crossings 0 high_min_vdd {} low_max_vdd {}}}} {f_Hz 4.5e+09 run toggle_04 pass 1 why {} outputs {{output Q crossings 16 high_min_vdd 1.0028 low_max_vdd 0.0336}}} {f_Hz 5.75e+09 run toggle_05 pass 0 why {Q: period 2 of 16 (3.0435 .. 3.2174 ns): Q falls but stays at 31.6 % of VDD before the next rising clock edge, above 10 %} outputs {{output Q crossings 16 high_min_vdd 0.999 low_max_vdd 0.3155}}} {f_Hz 5.125e+09 run toggle_06 pass 0 why {Q: period 2 of 16 (3.4146 .. 3.6098 ns): Q falls but stays at 13.5 % of VDD before the next rising clock edge, above 10 %} outputs {{output Q crossings 16 high_min_vdd 1.0007 low_max_vdd 0.1348}}} {f_Hz 4.8125e+09 run toggle_07 pass 1 why {} outputs {{output Q crossings 16 high_min_vdd 1.0019 low_max_vdd 0.0723}}} {f_Hz 4.96875e+09 run toggle_08 pass 0 why {Q: period 2 of 16 (3.5220 .. 3.7233 ns): Q falls but stays at 10.1 % of VDD before the next rising clock edge, above 10 %} outputs {{output Q crossings 16 high_min_vdd 1.0013 low_max_vdd 0.1006}}} {f_Hz 4.89062e+09 run toggle_09 pass 1 why {} outputs {{output Q crossings 16 high_min_vdd 1.0016 low_max_vdd 0.0857}}} {f_Hz 4.92969e+09 run toggle_10 pass 1 why {} outputs {{output Q crossings 16 high_min_vdd 1.0015 low_max_vdd 0.0929}}} {f_Hz 4.94922e+09 run toggle_11 pass 1 why {} outputs {{output Q crossings 16 high_min_vdd 1.0014 low_max_vdd 0.0967}}}}
