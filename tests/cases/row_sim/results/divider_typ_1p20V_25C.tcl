note {results of flow/sim/row_bench.tcl --cell rsx_div2 --netlist tests/cases/row_sim/netlists/div2_frame.spice --subckt rsx_div2_frame --corner typ_1p20V_25C --rundir build/tests/row_sim_fixtures/runs/divider/typ_1p20V_25C (a sandbox copy of the project with the test cells of tests/cases/row_sim/cells), run 2026-12-17 by tclsh tests/cases/row_sim/make_fixtures.tcl; netlist and model made relative to the project root}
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
fmax_Hz 7.34375e+09
fmax_fail_Hz 7.41797e+09
fmax_resolution_Hz 7.42188e+07
fmax_search {lo_Hz 2e9 hi_Hz 40e9 steps 9 warmup_periods 16 count_periods 16 amplitude_ratio_min 0.50 spacing_tol_T 0.1 levels {0 / VDD (full-swing CMOS)} sampling {midway between the output's transitions, from its crossings of VDD/2}}
fmax_runs {{f_Hz 2e+09 pass 1 divides 1 mismatches 0 ratio 1 sample_offset_s 3.51559e-10} {f_Hz 4e+10 pass 0 divides 0 why {Q: the window's start to the first rise crossing is 3.120 periods, more than 2 + 0.1: it stops toggling}} {f_Hz 2.1e+10 pass 0 divides 0 why {Q: rise crossings 0.8511 and 1.232 ns are 7.999 periods apart, not 2 +- 0.1}} {f_Hz 1.15e+10 pass 0 divides 0 why {Q: the output does not cross VDD/2 after settling}} {f_Hz 6.75e+09 pass 1 divides 1 mismatches 0 ratio 0.754 sample_offset_s 2.00867e-11} {f_Hz 9.125e+09 pass 0 divides 0 why {Q: the output does not cross VDD/2 after settling}} {f_Hz 7.9375e+09 pass 0 divides 0 why {Q: the output does not cross VDD/2 after settling}} {f_Hz 7.34375e+09 pass 1 divides 1 mismatches 0 ratio 0.5162 sample_offset_s 2.26647e-11} {f_Hz 7.64062e+09 pass 0 divides 0 why {Q: the output does not cross VDD/2 after settling}} {f_Hz 7.49219e+09 pass 0 divides 0 why {Q: the output does not cross VDD/2 after settling}} {f_Hz 7.41797e+09 pass 0 divides 0 why {Q: the output does not cross VDD/2 after settling}}}
