note {results of flow/sim/sensitivity_bench.tcl --cell wsd_scl_div2 --netlist tests/cases/sim/wsd_scl_div2_schematic.cdl --corner slow_1p08V_125C --sim-results tests/cases/sim/wsd_scl_div2_slow_1p08V_125C.tcl, run 2026-12-17 by tclsh tests/cases/sens/make_fixtures.tcl; the netlist and sim_results keys made relative to the project root by that script}
cell wsd_scl_div2
params {pair_w 10.0 latch_w 15.0 clk_w 25.0 tail_w 60.0 tail_l 0.5 rl_w 0.5 rl_l 0.74 ib 750.0}
corner slow_1p08V_125C
netlist tests/cases/sim/wsd_scl_div2_schematic.cdl
sim_results tests/cases/sim/wsd_scl_div2_slow_1p08V_125C.tcl
fmax_Hz 8445312500.0
dc_diff_V 0.387081
amplitude_max_V 0.20
definition {listed_Hz {500000000.0 1000000000.0 2000000000.0 3000000000.0 4000000000.0 5000000000.0 6000000000.0 7000000000.0 8000000000.0 10000000000.0 12000000000.0 14000000000.0 16000000000.0 18000000000.0 20000000000.0} steps 6 amplitude_max_V 0.20 clock sine warmup_periods 12 count_periods 32 steps_per_period 200 amplitude_ratio_min 0.50 osc {stop_periods 120 steps_per_period 100 warmup_periods 8 count_periods 16 hysteresis_ratio 0.05}}
frequencies_Hz {500000000.0 1000000000.0 2000000000.0 3000000000.0 4000000000.0 5000000000.0 6000000000.0 7000000000.0 8000000000.0 8445312500.0}
points {{f_Hz 500000000.0 divides 0 pass_V {} fail_V 0.2 resolution_V 0.003125 runs {{0.2 0 0 0.2904}}} {f_Hz 1000000000.0 divides 0 pass_V {} fail_V 0.2 resolution_V 0.003125 runs {{0.2 0 0 0.2741}}} {f_Hz 2000000000.0 divides 1 pass_V 0.1875 fail_V 0.184375 resolution_V 0.003125 runs {{0.2 1 0 0.6218} {0.1 0 17 0.0175} {0.15 0 32 0.1259} {0.175 0 17 0.0003} {0.1875 1 0 0.5194} {0.18125 0 15 0.0001} {0.184375 0 0 0.4507}}} {f_Hz 3000000000.0 divides 1 pass_V 0.159375 fail_V 0.15625 resolution_V 0.003125 runs {{0.2 1 0 0.7708} {0.1 0 16 0.0049} {0.15 0 14 0.0035} {0.175 1 0 0.6782} {0.1625 1 0 0.5885} {0.15625 0 11 0.0007} {0.159375 1 0 0.5488}}} {f_Hz 4000000000.0 divides 1 pass_V 0.13125 fail_V 0.128125 resolution_V 0.003125 runs {{0.2 1 0 0.8662} {0.1 0 16 0.0109} {0.15 1 0 0.7253} {0.125 0 15 0.0050} {0.1375 1 0 0.6431} {0.13125 1 0 0.5668} {0.128125 0 10 0.0106}}} {f_Hz 5000000000.0 divides 1 pass_V 0.1 fail_V 0.096875 resolution_V 0.003125 runs {{0.2 1 0 0.8897} {0.1 1 0 0.5669} {0.05 0 17 0.0020} {0.075 0 16 0.0146} {0.0875 0 16 0.0483} {0.09375 0 13 0.0001} {0.096875 0 0 0.4981}}} {f_Hz 6000000000.0 divides 1 pass_V 0.059375 fail_V 0.05625 resolution_V 0.003125 runs {{0.2 1 0 0.8434} {0.1 1 0 0.7098} {0.05 0 15 0.0190} {0.075 1 0 0.6194} {0.0625 1 0 0.5374} {0.05625 0 0 0.4475} {0.059375 1 0 0.5034}}} {f_Hz 7000000000.0 divides 1 pass_V 0.04375 fail_V 0.040625 resolution_V 0.003125 runs {{0.2 1 0 0.7406} {0.1 1 0 0.6369} {0.05 1 0 0.5190} {0.025 0 0 0.4404} {0.0375 0 0 0.4816} {0.04375 1 0 0.5007} {0.040625 0 0 0.4913}}} {f_Hz 8000000000.0 divides 1 pass_V 0.13125 fail_V 0.128125 resolution_V 0.003125 runs {{0.2 1 0 0.5883} {0.1 0 0 0.4200} {0.15 1 0 0.5366} {0.125 0 0 0.4898} {0.1375 1 0 0.5155} {0.13125 1 0 0.5033} {0.128125 0 0 0.4967}}} {f_Hz 8445312500.0 divides 1 pass_V 0.2 fail_V 0.196875 resolution_V 0.003125 runs {{0.2 1 0 0.5010} {0.1 0 0 0.2376} {0.15 0 0 0.4284} {0.175 0 0 0.4724} {0.1875 0 0 0.4883} {0.19375 0 0 0.4950} {0.196875 0 0 0.4981}}}}
no_divide_Hz {500000000.0 1000000000.0}
osc {oscillates 1 f_Hz 3522400000.0 amplitude_V 0.130845 ratio 0.338031 t_first_s 2.34764e-9 t_last_s 6.88999e-9 crossings 50}
vdd_V 1.08
temp_C 125
mos mos_ss
res res_wcs
cm_V 0.88
ib_A 0.00075
load_F 10e-15
