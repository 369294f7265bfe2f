note {results of flow/sim/sensitivity_bench.tcl --cell wsd_scl_div2 --netlist tests/cases/sim/wsd_scl_div2_schematic.cdl --corner typ_1p20V_25C --sim-results tests/cases/sim/wsd_scl_div2_typ_1p20V_25C.tcl, run 2026-12-18 by tclsh tests/cases/sens/make_fixtures.tcl; the netlist and sim_results keys made relative to the project root by that script}
cell wsd_scl_div2
params {pair_w 10.0 latch_w 15.0 clk_w 25.0 tail_w 60.0 tail_l 0.5 rl_w 0.5 rl_l 0.74 ib 750.0}
corner typ_1p20V_25C
netlist tests/cases/sim/wsd_scl_div2_schematic.cdl
sim_results tests/cases/sim/wsd_scl_div2_typ_1p20V_25C.tcl
fmax_Hz 10121093750.0
dc_diff_V 0.382649
amplitude_max_V 0.20
definition {listed_Hz {500000000.0 1000000000.0 2000000000.0 3000000000.0 4000000000.0 5000000000.0 6000000000.0 7000000000.0 8000000000.0 10000000000.0 12000000000.0 14000000000.0 16000000000.0 18000000000.0 20000000000.0} steps 6 amplitude_max_V 0.20 clock sine warmup_periods 12 count_periods 32 steps_per_period 128 amplitude_ratio_min 0.50 divide_hysteresis_dc 0.10 osc {stop_periods 120 steps_per_period 100 warmup_periods 8 count_periods 16 hysteresis_ratio 0.05}}
frequencies_Hz {500000000.0 1000000000.0 2000000000.0 3000000000.0 4000000000.0 5000000000.0 6000000000.0 7000000000.0 8000000000.0 10000000000.0 10121093750.0}
points {{f_Hz 500000000.0 divides 0 pass_V {} fail_V 0.2 resolution_V 0.003125 runs {{0.2 0 32 0.4436}}} {f_Hz 1000000000.0 divides 1 pass_V 0.1875 fail_V 0.184375 resolution_V 0.003125 runs {{0.2 1 0 1.0211} {0.1 0 32 0.2031} {0.15 0 32 0.4672} {0.175 0 31 0.0652} {0.1875 1 0 1.0019} {0.18125 0 25 0.0614} {0.184375 0 20 0.2778}}} {f_Hz 2000000000.0 divides 1 pass_V 0.14375 fail_V 0.140625 resolution_V 0.003125 runs {{0.2 1 0 0.9908} {0.1 0 32 0.3267} {0.15 1 0 0.9050} {0.125 0 32 0.2300} {0.1375 0 32 0.1690} {0.14375 1 0 0.8517} {0.140625 0 32 0.1512}}} {f_Hz 3000000000.0 divides 1 pass_V 0.121875 fail_V 0.11875 resolution_V 0.003125 runs {{0.2 1 0 0.9391} {0.1 0 32 0.2008} {0.15 1 0 0.8953} {0.125 1 0 0.7952} {0.1125 0 30 0.1688} {0.11875 0 29 0.1538} {0.121875 1 0 0.7502}}} {f_Hz 4000000000.0 divides 1 pass_V 0.103125 fail_V 0.1 resolution_V 0.003125 runs {{0.2 1 0 0.9044} {0.1 0 14 0.1722} {0.15 1 0 0.8714} {0.125 1 0 0.8279} {0.1125 1 0 0.7858} {0.10625 1 0 0.7503} {0.103125 1 0 0.7221}}} {f_Hz 5000000000.0 divides 1 pass_V 0.078125 fail_V 0.075 resolution_V 0.003125 runs {{0.2 1 0 0.8807} {0.1 1 0 0.7605} {0.05 0 22 0.2798} {0.075 0 18 0.1971} {0.0875 1 0 0.7113} {0.08125 1 0 0.6701} {0.078125 1 0 0.6322}}} {f_Hz 6000000000.0 divides 1 pass_V 0.05 fail_V 0.046875 resolution_V 0.003125 runs {{0.2 1 0 0.8829} {0.1 1 0 0.7516} {0.05 1 0 0.5502} {0.025 0 20 0.3279} {0.0375 0 16 0.2759} {0.04375 0 17 0.2572} {0.046875 0 16 0.2401}}} {f_Hz 7000000000.0 divides 1 pass_V 0.025 fail_V 0.021875 resolution_V 0.003125 runs {{0.2 1 0 0.8591} {0.1 1 0 0.7217} {0.05 1 0 0.6005} {0.025 1 0 0.5127} {0.0125 0 22 0.3435} {0.01875 0 0 0.4814} {0.021875 0 0 0.4983}}} {f_Hz 8000000000.0 divides 1 pass_V 0.046875 fail_V 0.04375 resolution_V 0.003125 runs {{0.2 1 0 0.8031} {0.1 1 0 0.6590} {0.05 1 0 0.5160} {0.025 0 0 0.2736} {0.0375 0 0 0.4622} {0.04375 0 0 0.4910} {0.046875 1 0 0.5038}}} {f_Hz 10000000000.0 divides 1 pass_V 0.184375 fail_V 0.18125 resolution_V 0.003125 runs {{0.2 1 0 0.5333} {0.1 0 18 0.1759} {0.15 0 0 0.3961} {0.175 0 0 0.4852} {0.1875 1 0 0.5122} {0.18125 0 0 0.4996} {0.184375 1 0 0.5061}}} {f_Hz 10121093750.0 divides 1 pass_V 0.2 fail_V 0.196875 resolution_V 0.003125 runs {{0.2 1 0 0.5020} {0.1 0 19 0.1900} {0.15 0 32 0.2923} {0.175 0 0 0.4451} {0.1875 0 0 0.4777} {0.19375 0 0 0.4907} {0.196875 0 0 0.4965}}}}
no_divide_Hz 500000000.0
osc {oscillates 1 f_Hz 3690470000.0 amplitude_V 0.154223 ratio 0.40304 t_first_s 2.2383e-9 t_last_s 6.5738e-9 crossings 44}
vdd_V 1.20
temp_C 25
mos mos_tt
res res_typ
cm_V 1
ib_A 0.00075
load_F 10e-15
