# Machine-readable limits of whetstone-div, one source of truth for benches,
# gates and tests. Every value is the whetstone-div specification's
# (version spec_version, whose copy is tests/fixtures/
# whetstone-div-specification-v<spec_version>.md); the section that states
# it is named beside it. Read with:
#   source config/limits.tcl ;# sets ::wsd::limits (a dict)
namespace eval ::wsd {}

set ::wsd::limits [dict create \
    spec_version 3 \
    corners [dict create \
        typ_1p20V_25C   [dict create mos mos_tt res res_typ temp 25  vdd 1.20 rc nominal] \
        slow_1p08V_125C [dict create mos mos_ss res res_wcs temp 125 vdd 1.08 rc maximum] \
        fast_1p32V_m40C [dict create mos mos_ff res res_bcs temp -40 vdd 1.32 rc minimum] \
    ] \
    corners_source {whetstone-div specification, §2} \
    scl_swing [dict create \
        design_V 0.40 \
        min_V [dict create typ_1p20V_25C 0.35 slow_1p08V_125C 0.30] \
    ] \
    scl_swing_source {whetstone-div specification, §4} \
    scl_input [dict create cm_below_vdd_V 0.20 amplitude_per_side_V 0.20] \
    scl_input_source {whetstone-div specification, §4} \
    scl_toggle_amplitude_ratio_min 0.50 \
    scl_toggle_amplitude_ratio_min_source {whetstone-div specification, §4 (maximum toggle rate: differential output amplitude >= 50 % of its DC value)} \
    scl_divide_hysteresis_dc 0.10 \
    scl_divide_hysteresis_dc_source {whetstone-div specification, §4 (version 3, divides correctly: zero crossings of V(Q) - V(QN) counted with a hysteresis of 10 % of the DC differential)} \
    scl_toggle_clock sine \
    scl_toggle_clock_source {whetstone-div specification, §4 (since version 2: the clock is a sine; a latch's rate is that of two copies wired as a divide-by-2)} \
    row_toggle [dict create load_F 10e-15 clock_edge_2080_period 0.10 crossing_vdd 0.50 high_vdd 0.90 low_vdd 0.10] \
    row_toggle_source {whetstone-div specification, §3 (version 3: wsd_tspc_div2's maximum toggle rate, the highest clock frequency at which, in every checked clock period, Q has exactly one 50 % crossing, the directions alternate, and Q reaches at least 90 % of VDD after a rise and at most 10 % after a fall before the next rising clock edge, with 10 fF on Q and clock edges of 10 % of the period, 20-80 %)} \
    scl_table_corners {typ_1p20V_25C slow_1p08V_125C} \
    scl_table_corners_source {whetstone-div specification, §4 (table at typ and slow) and §8.3} \
    row_sim_corners {typ_1p20V_25C slow_1p08V_125C} \
    row_sim_corners_source {whetstone-div specification, §8.3 (extraction matches the Verilog model at typ and slow)} \
    row_height_um 3.36 \
    row_site_width_um 0.48 \
    row_source {whetstone-div specification, §3 (rows 3.36 um high, SITE wsd_site 0.48 x 3.36 um)} \
    drc_errors_max 0 \
    drc_errors_max_source {whetstone-div specification, §8.1} \
    ci_minutes_max 60 \
    ci_minutes_max_source {whetstone-div specification, §8} \
    ci_cores 2 \
    ci_cores_source {whetstone-div specification, §8 (version 3: CI ends within 60 minutes on a machine of 2 cores)} \
]
