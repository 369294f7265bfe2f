note {summary of flow/sim/crosscheck_sensitivity.tcl --cell wsd_scl_div2 --netlist tests/cases/sim/wsd_scl_div2_schematic.cdl --corner slow_1p08V_125C --results tests/cases/sens/wsd_scl_div2_slow_1p08V_125C.tcl --sim-results tests/cases/sim/wsd_scl_div2_slow_1p08V_125C.tcl, run 2026-12-17 by tclsh tests/cases/sens/make_fixtures.tcl; the netlist, results and sim_results keys made relative to the project root by that script}
cell wsd_scl_div2
netlist tests/cases/sim/wsd_scl_div2_schematic.cdl
results tests/cases/sens/wsd_scl_div2_slow_1p08V_125C.tcl
sim_results tests/cases/sim/wsd_scl_div2_slow_1p08V_125C.tcl
margins {margin_rel 0.05 margin_abs_V 2e-3 steps_per_period 100 osc_tol_rel 0.02 osc_amp_tol_rel 0.10 osc_stop_periods 100 osc_steps_per_period 150 osc_warmup_periods 6 osc_count_periods 12 osc_settled_ratio 0.05}
amplitude_max_V 0.20
dc_diff_V 0.337578
checked {fmax_Hz 5953125000.0 points {{f_Hz 500000000.0 divides 0 pass_V {} fail_V 0.2} {f_Hz 1000000000.0 divides 0 pass_V {} fail_V 0.2} {f_Hz 2000000000.0 divides 1 pass_V 0.15625 fail_V 0.153125} {f_Hz 3000000000.0 divides 1 pass_V 0.121875 fail_V 0.11875} {f_Hz 4000000000.0 divides 1 pass_V 0.09375 fail_V 0.090625} {f_Hz 5000000000.0 divides 1 pass_V 0.09375 fail_V 0.090625} {f_Hz 5953125000.0 divides 1 pass_V 0.2 fail_V 0.196875}} osc {oscillates 0}}
verdicts {{f_Hz 500000000.0 points {at {amplitude_V 0.2 want 0 pass 0 mismatches 0 ratio 0.2876}}} {f_Hz 1000000000.0 points {at {amplitude_V 0.2 want 0 pass 0 mismatches 0 ratio 0.4833}}} {f_Hz 2000000000.0 points {above {amplitude_V 0.164062 want 1 pass 1 mismatches 0 ratio 0.5836} below {amplitude_V 0.145469 want 0 pass 0 mismatches 16 ratio 0.0000}}} {f_Hz 3000000000.0 points {above {amplitude_V 0.127969 want 1 pass 1 mismatches 0 ratio 0.5657} below {amplitude_V 0.112812 want 0 pass 0 mismatches 10 ratio 0.0000}}} {f_Hz 4000000000.0 points {above {amplitude_V 0.0984375 want 1 pass 1 mismatches 0 ratio 0.5436} below {amplitude_V 0.0860937 want 0 pass 0 mismatches 0 ratio 0.4515}}} {f_Hz 5000000000.0 points {above {amplitude_V 0.0984375 want 1 pass 1 mismatches 0 ratio 0.5221} below {amplitude_V 0.0860937 want 0 pass 0 mismatches 0 ratio 0.4798}}} {f_Hz 5953125000.0 points {above {amplitude_V 0.21 want 1 pass 1 mismatches 0 ratio 0.5086} below {amplitude_V 0.187031 want 0 pass 0 mismatches 0 ratio 0.4886}}}}
osc {oscillates 0 amplitude_V 1.1e-7}
status PASS
corner slow_1p08V_125C
