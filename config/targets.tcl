# Design targets of whetstone-div's SCL cells: goals the project set itself
# in its SCL speed issue (issue 6), beside the specification's limits
# (config/limits.tcl). A target is not a limit of the specification; a
# figure below its target stands on the unmet list (UNMET.md). Read with:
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
