note {results of flow/sim/sensitivity_bench.tcl --cell wsd_scl_div2 --netlist tests/cases/sim/wsd_scl_div2_schematic.cdl --corner typ_1p20V_25C --sim-results tests/cases/sim/wsd_scl_div2_typ_1p20V_25C.tcl, run 2026-12-17 by tclsh tests/cases/sens/make_fixtures.tcl; the netlist and sim_results keys made relative to the project root by that script}
cell wsd_scl_div2
params {pair_w 10.0 latch_w 15.0 clk_w 25.0 tail_w 60.0 tail_l 0.5 rl_w 0.5 rl_l 0.74 ib 750.0}
corner typ_1p20V_25C
netlist tests/cases/sim/wsd_scl_div2_schematic.cdl
sim_results tests/cases/sim/wsd_scl_div2_typ_1p20V_25C.tcl
fmax_Hz 9113281250.0
dc_diff_V 0.382649
amplitude_max_V 0.20
definition {listed_Hz {500000000.0 1000000000.0 2000000000.0 3000000000.0 4000000000.0 5000000000.0 6000000000.0 7000000000.0 8000000000.0 10000000000.0 12000000000.0 14000000000.0 16000000000.0 18000000000.0 20000000000.0} steps 6 amplitude_max_V 0.20 clock sine warmup_periods 12 count_periods 32 steps_per_period 200 amplitude_ratio_min 0.50 osc {stop_periods 120 steps_per_period 100 warmup_periods 8 count_periods 16 hysteresis_ratio 0.05}}
frequencies_Hz {500000000.0 1000000000.0 2000000000.0 3000000000.0 4000000000.0 5000000000.0 6000000000.0 7000000000.0 8000000000.0 9113281250.0}
points {{f_Hz 500000000.0 divides 1 pass_V 0.1625 fail_V 0.159375 resolution_V 0.003125 runs {{0.2 1 0 0.5244} {0.1 0 17 0.0019} {0.15 0 16 0.0193} {0.175 1 0 0.6638} {0.1625 1 0 0.5400} {0.15625 0 0 0.3458} {0.159375 0 0 0.4604}}} {f_Hz 1000000000.0 divides 1 pass_V 0.190625 fail_V 0.1875 resolution_V 0.003125 runs {{0.2 1 0 0.7029} {0.1 0 18 0.0005} {0.15 0 0 0.3512} {0.175 0 17 0.0256} {0.1875 0 0 0.4557} {0.19375 1 0 0.6064} {0.190625 1 0 0.5415}}} {f_Hz 2000000000.0 divides 1 pass_V 0.146875 fail_V 0.14375 resolution_V 0.003125 runs {{0.2 1 0 0.7559} {0.1 0 0 0.3263} {0.15 1 0 0.5500} {0.125 0 0 0.1267} {0.1375 0 32 0.0525} {0.14375 0 0 0.4723} {0.146875 1 0 0.5186}}} {f_Hz 3000000000.0 divides 1 pass_V 0.125 fail_V 0.121875 resolution_V 0.003125 runs {{0.2 1 0 0.8088} {0.1 0 15 0.0185} {0.15 1 0 0.6993} {0.125 1 0 0.5413} {0.1125 0 16 0.0143} {0.11875 0 17 0.0023} {0.121875 0 0 0.4835}}} {f_Hz 4000000000.0 divides 1 pass_V 0.103125 fail_V 0.1 resolution_V 0.003125 runs {{0.2 1 0 0.8679} {0.1 0 13 0.0262} {0.15 1 0 0.7985} {0.125 1 0 0.7204} {0.1125 1 0 0.6510} {0.10625 1 0 0.5955} {0.103125 1 0 0.5530}}} {f_Hz 5000000000.0 divides 1 pass_V 0.078125 fail_V 0.075 resolution_V 0.003125 runs {{0.2 1 0 0.8772} {0.1 1 0 0.7126} {0.05 0 15 0.0055} {0.075 0 16 0.0082} {0.0875 1 0 0.6372} {0.08125 1 0 0.5726} {0.078125 1 0 0.5134}}} {f_Hz 6000000000.0 divides 1 pass_V 0.053125 fail_V 0.05 resolution_V 0.003125 runs {{0.2 1 0 0.8359} {0.1 1 0 0.7507} {0.05 0 0 0.4708} {0.075 1 0 0.6772} {0.0625 1 0 0.6148} {0.05625 1 0 0.5664} {0.053125 1 0 0.5310}}} {f_Hz 7000000000.0 divides 1 pass_V 0.025 fail_V 0.021875 resolution_V 0.003125 runs {{0.2 1 0 0.7569} {0.1 1 0 0.7018} {0.05 1 0 0.5983} {0.025 1 0 0.5096} {0.0125 0 12 0.0355} {0.01875 0 0 0.4656} {0.021875 0 0 0.4912}}} {f_Hz 8000000000.0 divides 1 pass_V 0.06875 fail_V 0.065625 resolution_V 0.003125 runs {{0.2 1 0 0.6511} {0.1 1 0 0.5805} {0.05 0 0 0.4392} {0.075 1 0 0.5256} {0.0625 0 0 0.4878} {0.06875 1 0 0.5077} {0.065625 0 0 0.4980}}} {f_Hz 9113281250.0 divides 1 pass_V 0.196875 fail_V 0.19375 resolution_V 0.003125 runs {{0.2 1 0 0.5017} {0.1 0 0 0.3381} {0.15 0 0 0.4626} {0.175 0 0 0.4880} {0.1875 0 0 0.4960} {0.19375 0 0 0.4991} {0.196875 1 0 0.5005}}}}
no_divide_Hz {}
osc {oscillates 1 f_Hz 3690430000.0 amplitude_V 0.154225 ratio 0.403045 t_first_s 2.23832e-9 t_last_s 6.57386e-9 crossings 49}
vdd_V 1.20
temp_C 25
mos mos_tt
res res_typ
cm_V 1
ib_A 0.00075
load_F 10e-15
