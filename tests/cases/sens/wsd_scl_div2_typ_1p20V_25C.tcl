note {results of flow/sim/sensitivity_bench.tcl --cell wsd_scl_div2 --netlist tests/cases/sim/wsd_scl_div2_schematic.cdl --corner typ_1p20V_25C --sim-results tests/cases/sim/wsd_scl_div2_typ_1p20V_25C.tcl, run 2026-12-18 by tclsh tests/cases/sens/make_fixtures.tcl; the netlist and sim_results keys made relative to the project root by that script}
cell wsd_scl_div2
params {pair_w 10.0 latch_w 15.0 clk_w 25.0 tail_w 60.0 tail_l 0.5 rl_w 0.5 rl_l 0.74 ib 750.0}
corner typ_1p20V_25C
netlist tests/cases/sim/wsd_scl_div2_schematic.cdl
sim_results tests/cases/sim/wsd_scl_div2_typ_1p20V_25C.tcl
fmax_Hz 10121093750.0
dc_diff_V 0.382649
amplitude_max_V 0.20
definition {listed_Hz {500000000.0 1000000000.0 2000000000.0 3000000000.0 4000000000.0 5000000000.0 6000000000.0 7000000000.0 8000000000.0 10000000000.0 12000000000.0 14000000000.0 16000000000.0 18000000000.0 20000000000.0} steps 6 amplitude_max_V 0.20 clock sine warmup_periods 12 count_periods 32 steps_per_period 200 amplitude_ratio_min 0.50 divide_hysteresis_dc 0.10 osc {stop_periods 120 steps_per_period 100 warmup_periods 8 count_periods 16 hysteresis_ratio 0.05}}
frequencies_Hz {500000000.0 1000000000.0 2000000000.0 3000000000.0 4000000000.0 5000000000.0 6000000000.0 7000000000.0 8000000000.0 10000000000.0 10121093750.0}
points {{f_Hz 500000000.0 divides 0 pass_V {} fail_V 0.2 resolution_V 0.003125 runs {{0.2 0 32 0.4492}}} {f_Hz 1000000000.0 divides 1 pass_V 0.1875 fail_V 0.184375 resolution_V 0.003125 runs {{0.2 1 0 1.0212} {0.1 0 32 0.2032} {0.15 0 32 0.4682} {0.175 0 32 0.0531} {0.1875 1 0 1.0017} {0.18125 0 26 0.0977} {0.184375 0 22 0.0530}}} {f_Hz 2000000000.0 divides 1 pass_V 0.14375 fail_V 0.140625 resolution_V 0.003125 runs {{0.2 1 0 0.9909} {0.1 0 32 0.3267} {0.15 1 0 0.9050} {0.125 0 32 0.2302} {0.1375 0 32 0.1693} {0.14375 1 0 0.8516} {0.140625 0 32 0.1513}}} {f_Hz 3000000000.0 divides 1 pass_V 0.121875 fail_V 0.11875 resolution_V 0.003125 runs {{0.2 1 0 0.9391} {0.1 0 32 0.2007} {0.15 1 0 0.8952} {0.125 1 0 0.7946} {0.1125 0 30 0.1687} {0.11875 0 30 0.1539} {0.121875 1 0 0.7489}}} {f_Hz 4000000000.0 divides 1 pass_V 0.103125 fail_V 0.1 resolution_V 0.003125 runs {{0.2 1 0 0.9044} {0.1 0 18 0.1733} {0.15 1 0 0.8714} {0.125 1 0 0.8280} {0.1125 1 0 0.7858} {0.10625 1 0 0.7502} {0.103125 1 0 0.7217}}} {f_Hz 5000000000.0 divides 1 pass_V 0.078125 fail_V 0.075 resolution_V 0.003125 runs {{0.2 1 0 0.8808} {0.1 1 0 0.7605} {0.05 0 22 0.2799} {0.075 0 18 0.1972} {0.0875 1 0 0.7113} {0.08125 1 0 0.6700} {0.078125 1 0 0.6320}}} {f_Hz 6000000000.0 divides 1 pass_V 0.05 fail_V 0.046875 resolution_V 0.003125 runs {{0.2 1 0 0.8829} {0.1 1 0 0.7516} {0.05 1 0 0.5501} {0.025 0 20 0.3285} {0.0375 0 15 0.2762} {0.04375 0 17 0.2554} {0.046875 0 16 0.2414}}} {f_Hz 7000000000.0 divides 1 pass_V 0.025 fail_V 0.021875 resolution_V 0.003125 runs {{0.2 1 0 0.8592} {0.1 1 0 0.7217} {0.05 1 0 0.6005} {0.025 1 0 0.5127} {0.0125 0 22 0.3434} {0.01875 0 0 0.4814} {0.021875 0 0 0.4983}}} {f_Hz 8000000000.0 divides 1 pass_V 0.046875 fail_V 0.04375 resolution_V 0.003125 runs {{0.2 1 0 0.8031} {0.1 1 0 0.6590} {0.05 1 0 0.5160} {0.025 0 0 0.2757} {0.0375 0 0 0.4623} {0.04375 0 0 0.4910} {0.046875 1 0 0.5039}}} {f_Hz 10000000000.0 divides 1 pass_V 0.184375 fail_V 0.18125 resolution_V 0.003125 runs {{0.2 1 0 0.5334} {0.1 0 18 0.1759} {0.15 0 0 0.3964} {0.175 0 0 0.4854} {0.1875 1 0 0.5123} {0.18125 0 0 0.4997} {0.184375 1 0 0.5062}}} {f_Hz 10121093750.0 divides 1 pass_V 0.2 fail_V 0.196875 resolution_V 0.003125 runs {{0.2 1 0 0.5022} {0.1 0 19 0.1902} {0.15 0 32 0.2930} {0.175 0 0 0.4453} {0.1875 0 0 0.4779} {0.19375 0 0 0.4908} {0.196875 0 0 0.4966}}}}
no_divide_Hz 500000000.0
osc {oscillates 1 f_Hz 3690470000.0 amplitude_V 0.154223 ratio 0.40304 t_first_s 2.2383e-9 t_last_s 6.5738e-9 crossings 44}
vdd_V 1.20
temp_C 25
mos mos_tt
res res_typ
cm_V 1
ib_A 0.00075
load_F 10e-15
