note {results of flow/sim/sensitivity_bench.tcl --cell wsd_scl_div2 --netlist tests/cases/sim/wsd_scl_div2_schematic.cdl --corner typ_1p20V_25C --sim-results tests/cases/sim/wsd_scl_div2_typ_1p20V_25C.tcl, run 2026-12-17 by tclsh tests/cases/sens/make_fixtures.tcl; the netlist and sim_results keys made relative to the project root by that script}
cell wsd_scl_div2
params {pair_w 4.0 latch_w 6.0 clk_w 6.0 tail_w 16.0 tail_l 0.5 rl_w 0.5 rl_l 2.3 ib 300.0}
corner typ_1p20V_25C
netlist tests/cases/sim/wsd_scl_div2_schematic.cdl
sim_results tests/cases/sim/wsd_scl_div2_typ_1p20V_25C.tcl
fmax_Hz 7156250000.0
dc_diff_V 0.359221
amplitude_max_V 0.20
definition {listed_Hz {500000000.0 1000000000.0 2000000000.0 3000000000.0 4000000000.0 5000000000.0 6000000000.0 7000000000.0 8000000000.0 10000000000.0 12000000000.0 14000000000.0 16000000000.0 18000000000.0 20000000000.0} steps 6 amplitude_max_V 0.20 clock sine warmup_periods 12 count_periods 32 steps_per_period 200 amplitude_ratio_min 0.50 osc {stop_periods 120 steps_per_period 100 warmup_periods 8 count_periods 16 hysteresis_ratio 0.05}}
frequencies_Hz {500000000.0 1000000000.0 2000000000.0 3000000000.0 4000000000.0 5000000000.0 6000000000.0 7000000000.0 7156250000.0}
points {{f_Hz 500000000.0 divides 1 pass_V 0.178125 fail_V 0.175 resolution_V 0.003125 runs {{0.2 1 0 0.8411} {0.1 0 16 0.0378} {0.15 0 0 0.1775} {0.175 0 0 0.4891} {0.1875 1 0 0.7395} {0.18125 1 0 0.6436} {0.178125 1 0 0.5751}}} {f_Hz 1000000000.0 divides 1 pass_V 0.171875 fail_V 0.16875 resolution_V 0.003125 runs {{0.2 1 0 0.7735} {0.1 0 32 0.1036} {0.15 0 26 0.0050} {0.175 1 0 0.5687} {0.1625 0 15 0.1909} {0.16875 0 0 0.4822} {0.171875 1 0 0.5289}}} {f_Hz 2000000000.0 divides 1 pass_V 0.13125 fail_V 0.128125 resolution_V 0.003125 runs {{0.2 1 0 0.8049} {0.1 0 17 0.0040} {0.15 1 0 0.6506} {0.125 0 16 0.0042} {0.1375 1 0 0.5750} {0.13125 1 0 0.5167} {0.128125 0 0 0.4707}}} {f_Hz 3000000000.0 divides 1 pass_V 0.103125 fail_V 0.1 resolution_V 0.003125 runs {{0.2 1 0 0.8500} {0.1 0 0 0.4293} {0.15 1 0 0.7611} {0.125 1 0 0.6731} {0.1125 1 0 0.6004} {0.10625 1 0 0.5452} {0.103125 1 0 0.5052}}} {f_Hz 4000000000.0 divides 1 pass_V 0.078125 fail_V 0.075 resolution_V 0.003125 runs {{0.2 1 0 0.8494} {0.1 1 0 0.6693} {0.05 0 15 0.0073} {0.075 0 0 0.4899} {0.0875 1 0 0.6044} {0.08125 1 0 0.5583} {0.078125 1 0 0.5285}}} {f_Hz 5000000000.0 divides 1 pass_V 0.05 fail_V 0.046875 resolution_V 0.003125 runs {{0.2 1 0 0.7848} {0.1 1 0 0.6852} {0.05 1 0 0.5031} {0.025 0 18 0.0068} {0.0375 0 0 0.3561} {0.04375 0 0 0.4518} {0.046875 0 0 0.4799}}} {f_Hz 6000000000.0 divides 1 pass_V 0.0625 fail_V 0.059375 resolution_V 0.003125 runs {{0.2 1 0 0.6735} {0.1 1 0 0.5917} {0.05 0 0 0.4675} {0.075 1 0 0.5396} {0.0625 1 0 0.5066} {0.05625 0 0 0.4878} {0.059375 0 0 0.4974}}} {f_Hz 7000000000.0 divides 1 pass_V 0.1625 fail_V 0.159375 resolution_V 0.003125 runs {{0.2 1 0 0.5272} {0.1 0 0 0.3899} {0.15 0 0 0.4894} {0.175 1 0 0.5132} {0.1625 1 0 0.5028} {0.15625 0 0 0.4965} {0.159375 0 0 0.4997}}} {f_Hz 7156250000.0 divides 1 pass_V 0.2 fail_V 0.196875 resolution_V 0.003125 runs {{0.2 1 0 0.5003} {0.1 0 0 0.3425} {0.15 0 0 0.4573} {0.175 0 0 0.4843} {0.1875 0 0 0.4934} {0.19375 0 0 0.4971} {0.196875 0 0 0.4988}}}}
no_divide_Hz {}
osc {oscillates 1 f_Hz 2945310000.0 amplitude_V 0.0898744 ratio 0.250192 t_first_s 2.82551e-9 t_last_s 8.25788e-9 crossings 50}
vdd_V 1.20
temp_C 25
mos mos_tt
res res_typ
cm_V 1
ib_A 0.0003
load_F 10e-15
