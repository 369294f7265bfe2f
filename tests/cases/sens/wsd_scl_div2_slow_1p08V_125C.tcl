note {results of flow/sim/sensitivity_bench.tcl --cell wsd_scl_div2 --netlist tests/cases/sim/wsd_scl_div2_schematic.cdl --corner slow_1p08V_125C --sim-results tests/cases/sim/wsd_scl_div2_slow_1p08V_125C.tcl, run 2026-12-17 by tclsh tests/cases/sens/make_fixtures.tcl; the netlist and sim_results keys made relative to the project root by that script}
cell wsd_scl_div2
params {pair_w 4.0 latch_w 6.0 clk_w 6.0 tail_w 16.0 tail_l 0.5 rl_w 0.5 rl_l 2.3 ib 300.0}
corner slow_1p08V_125C
netlist tests/cases/sim/wsd_scl_div2_schematic.cdl
sim_results tests/cases/sim/wsd_scl_div2_slow_1p08V_125C.tcl
fmax_Hz 5953125000.0
dc_diff_V 0.337583
amplitude_max_V 0.20
definition {listed_Hz {500000000.0 1000000000.0 2000000000.0 3000000000.0 4000000000.0 5000000000.0 6000000000.0 7000000000.0 8000000000.0 10000000000.0 12000000000.0 14000000000.0 16000000000.0 18000000000.0 20000000000.0} steps 6 amplitude_max_V 0.20 clock sine warmup_periods 12 count_periods 32 steps_per_period 200 amplitude_ratio_min 0.50 osc {stop_periods 120 steps_per_period 100 warmup_periods 8 count_periods 16 hysteresis_ratio 0.05}}
frequencies_Hz {500000000.0 1000000000.0 2000000000.0 3000000000.0 4000000000.0 5000000000.0 5953125000.0}
points {{f_Hz 500000000.0 divides 0 pass_V {} fail_V 0.2 resolution_V 0.003125 runs {{0.2 0 0 0.2802}}} {f_Hz 1000000000.0 divides 0 pass_V {} fail_V 0.2 resolution_V 0.003125 runs {{0.2 0 0 0.4824}}} {f_Hz 2000000000.0 divides 1 pass_V 0.15625 fail_V 0.153125 resolution_V 0.003125 runs {{0.2 1 0 0.7404} {0.1 0 15 0.0000} {0.15 0 12 0.0000} {0.175 1 0 0.6471} {0.1625 1 0 0.5716} {0.15625 1 0 0.5135} {0.153125 0 0 0.4691}}} {f_Hz 3000000000.0 divides 1 pass_V 0.121875 fail_V 0.11875 resolution_V 0.003125 runs {{0.2 1 0 0.8154} {0.1 0 17 0.0000} {0.15 1 0 0.6878} {0.125 1 0 0.5396} {0.1125 0 12 0.0000} {0.11875 0 0 0.4639} {0.121875 1 0 0.5068}}} {f_Hz 4000000000.0 divides 1 pass_V 0.09375 fail_V 0.090625 resolution_V 0.003125 runs {{0.2 1 0 0.7949} {0.1 1 0 0.5527} {0.05 0 15 0.0000} {0.075 0 0 0.2818} {0.0875 0 0 0.4646} {0.09375 1 0 0.5135} {0.090625 0 0 0.4906}}} {f_Hz 5000000000.0 divides 1 pass_V 0.09375 fail_V 0.090625 resolution_V 0.003125 runs {{0.2 1 0 0.6835} {0.1 1 0 0.5270} {0.05 0 0 0.2820} {0.075 0 0 0.4340} {0.0875 0 0 0.4852} {0.09375 1 0 0.5071} {0.090625 0 0 0.4964}}} {f_Hz 5953125000.0 divides 1 pass_V 0.2 fail_V 0.196875 resolution_V 0.003125 runs {{0.2 1 0 0.5009} {0.1 0 0 0.2844} {0.15 0 0 0.4353} {0.175 0 0 0.4747} {0.1875 0 0 0.4892} {0.19375 0 0 0.4953} {0.196875 0 0 0.4982}}}}
no_divide_Hz {500000000.0 1000000000.0}
osc {oscillates 0 final_V -9.4369e-15 spread_V 2.85272e-12 crossings 3}
vdd_V 1.08
temp_C 125
mos mos_ss
res res_wcs
cm_V 0.88
ib_A 0.0003
load_F 10e-15
