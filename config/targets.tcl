# Design targets of whetstone-div's SCL cells: goals the project set itself
# in its SCL speed issue (issue 6), beside the specification's limits
# (config/limits.tcl). A target is not a limit of the specification; a
# figure below its target stands on the unmet list (UNMET.md). The row_*
# keys at the end are the row cells' bench thresholds (flow/sim/row_bench.tcl),
# the project's own pass levels where the specification states none. Read with:
#   source config/targets.tcl ;# sets ::wsd::targets (a dict)
namespace eval ::wsd {}

set ::wsd::targets [dict create \
    scl_toggle_rate_min_Hz [dict create typ_1p20V_25C 10e9 slow_1p08V_125C 8e9] \
    scl_toggle_rate_min_Hz_source {issue 6: the extracted wsd_scl_div2 divides a sine at >= 10 GHz at typ and >= 8 GHz at slow} \
    scl_swing_margin_V 0.03 \
    scl_swing_margin_V_source {issue 6: the DC swing meets §4 with at least 0.03 V margin at each corner} \
    scl_tail_current_error_max 0.03 \
    scl_tail_current_error_max_source {issue 6: each tail current within 3 % of its design value I_B at each corner} \
    scl_output_cap_mismatch_max 0.03 \
    scl_output_cap_mismatch_max_source {issue 6: the extracted capacitances of Q and QN within 3 % of each other} \
]
# Thresholds of the row cells' bench (flow/sim/row_bench.tcl, §8.3 "matches
# the Verilog model at typ and slow"): the specification states none of
# these values; each is the project's own choice.
dict set ::wsd::targets row_level_tolerance_vdd 0.10
dict set ::wsd::targets row_level_tolerance_vdd_source {project choice for the §8.3 row logic bench: every sampled output within 10 % of VDD of the Verilog model's level (0 or VDD)}
dict set ::wsd::targets row_tie_tolerance_vdd 0.01
dict set ::wsd::targets row_tie_tolerance_vdd_source {project choice for the §8.3 row tie bench: the DC output within 1 % of VDD of the model's level (a tie drives only gates)}
dict set ::wsd::targets row_div_check_Hz 2e9
dict set ::wsd::targets row_div_check_Hz_source {issue 7 (row cells): wsd_tspc_div2 divides a full-swing CMOS clock at 2 GHz at typ and slow}
dict set ::wsd::targets row_decap_leakage_max_A 100e-9
dict set ::wsd::targets row_decap_leakage_max_A_source {project choice for the §8.3 row decap bench: no DC path VDD-VSS, the supply current below 100 nA (thin-oxide gate leakage of the kit's lv MOS is about 0.3 nA/um^2 at typ, so a decap of a few um^2 draws a few nA; a resistive or conducting path of up to 10 MOhm draws over 100 nA)}
