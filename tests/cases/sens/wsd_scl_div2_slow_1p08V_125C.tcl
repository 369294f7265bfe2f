note {results of flow/sim/sensitivity_bench.tcl --cell wsd_scl_div2 --netlist tests/cases/sim/wsd_scl_div2_schematic.cdl --corner slow_1p08V_125C --sim-results tests/cases/sim/wsd_scl_div2_slow_1p08V_125C.tcl, run 2026-12-18 by tclsh tests/cases/sens/make_fixtures.tcl; the netlist and sim_results keys made relative to the project root by that script}
cell wsd_scl_div2
params {pair_w 10.0 latch_w 15.0 clk_w 25.0 tail_w 60.0 tail_l 0.5 rl_w 0.5 rl_l 0.74 ib 750.0}
corner slow_1p08V_125C
netlist tests/cases/sim/wsd_scl_div2_schematic.cdl
sim_results tests/cases/sim/wsd_scl_div2_slow_1p08V_125C.tcl
fmax_Hz 9078125000.0
dc_diff_V 0.387081
amplitude_max_V 0.20
definition {listed_Hz {500000000.0 1000000000.0 2000000000.0 3000000000.0 4000000000.0 5000000000.0 6000000000.0 7000000000.0 8000000000.0 10000000000.0 12000000000.0 14000000000.0 16000000000.0 18000000000.0 20000000000.0} steps 6 amplitude_max_V 0.20 clock sine warmup_periods 12 count_periods 32 steps_per_period 128 amplitude_ratio_min 0.50 divide_hysteresis_dc 0.10 osc {stop_periods 120 steps_per_period 100 warmup_periods 8 count_periods 16 hysteresis_ratio 0.05}}
frequencies_Hz {500000000.0 1000000000.0 2000000000.0 3000000000.0 4000000000.0 5000000000.0 6000000000.0 7000000000.0 8000000000.0 9078125000.0}
points {{f_Hz 500000000.0 divides 0 pass_V {} fail_V 0.2 resolution_V 0.003125 runs {{0.2 0 32 0.3878}}} {f_Hz 1000000000.0 divides 0 pass_V {} fail_V 0.2 resolution_V 0.003125 runs {{0.2 0 32 0.4301}}} {f_Hz 2000000000.0 divides 1 pass_V 0.184375 fail_V 0.18125 resolution_V 0.003125 runs {{0.2 1 0 0.9491} {0.1 0 32 0.1817} {0.15 0 32 0.1842} {0.175 0 29 0.0518} {0.1875 1 0 0.8790} {0.18125 0 31 0.0739} {0.184375 1 0 0.8199}}} {f_Hz 3000000000.0 divides 1 pass_V 0.159375 fail_V 0.15625 resolution_V 0.003125 runs {{0.2 1 0 0.9411} {0.1 0 32 0.1877} {0.15 0 31 0.0809} {0.175 1 0 0.8820} {0.1625 1 0 0.8152} {0.15625 0 23 0.0661} {0.159375 1 0 0.7825}}} {f_Hz 4000000000.0 divides 1 pass_V 0.13125 fail_V 0.128125 resolution_V 0.003125 runs {{0.2 1 0 0.9224} {0.1 0 25 0.1702} {0.15 1 0 0.8294} {0.125 0 24 0.1104} {0.1375 1 0 0.7711} {0.13125 1 0 0.7140} {0.128125 0 15 0.1024}}} {f_Hz 5000000000.0 divides 1 pass_V 0.096875 fail_V 0.09375 resolution_V 0.003125 runs {{0.2 1 0 0.8925} {0.1 1 0 0.6496} {0.05 0 22 0.2483} {0.075 0 21 0.1865} {0.0875 0 20 0.1506} {0.09375 0 20 0.1320} {0.096875 1 0 0.5992}}} {f_Hz 6000000000.0 divides 1 pass_V 0.05625 fail_V 0.053125 resolution_V 0.003125 runs {{0.2 1 0 0.8679} {0.1 1 0 0.7111} {0.05 0 21 0.1800} {0.075 1 0 0.6319} {0.0625 1 0 0.5692} {0.05625 1 0 0.5070} {0.053125 0 19 0.1669}}} {f_Hz 7000000000.0 divides 1 pass_V 0.040625 fail_V 0.0375 resolution_V 0.003125 runs {{0.2 1 0 0.8248} {0.1 1 0 0.6653} {0.05 1 0 0.5341} {0.025 0 0 0.4494} {0.0375 0 0 0.4938} {0.04375 1 0 0.5144} {0.040625 1 0 0.5042}}} {f_Hz 8000000000.0 divides 1 pass_V 0.09375 fail_V 0.090625 resolution_V 0.003125 runs {{0.2 1 0 0.7268} {0.1 1 0 0.5228} {0.05 0 20 0.1617} {0.075 0 0 0.4147} {0.0875 0 0 0.4758} {0.09375 1 0 0.5005} {0.090625 0 0 0.4885}}} {f_Hz 9078125000.0 divides 1 pass_V 0.2 fail_V 0.196875 resolution_V 0.003125 runs {{0.2 1 0 0.5011} {0.1 0 18 0.1484} {0.15 0 0 0.2936} {0.175 0 0 0.4309} {0.1875 0 0 0.4701} {0.19375 0 0 0.4865} {0.196875 0 0 0.4940}}}}
no_divide_Hz {500000000.0 1000000000.0}
osc {oscillates 1 f_Hz 3522430000.0 amplitude_V 0.130847 ratio 0.338035 t_first_s 2.34762e-9 t_last_s 6.88994e-9 crossings 47}
vdd_V 1.08
temp_C 125
mos mos_ss
res res_wcs
cm_V 0.88
ib_A 0.00075
load_F 10e-15
