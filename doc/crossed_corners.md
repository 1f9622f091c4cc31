# Crossed corners

The locked corners move process, supply, temperature and the passives together (tt at 0.70 V and 25 C with
rscale and cscale 1.0, ss at 0.665 V and 100 C with 1.2, ff at 0.735 V and 0 C with 0.8). The specification's
ranges (0.7 V within 5%, 0 to 100 C, resistors and capacitors within 20%) also allow the four crossings below,
which no locked corner takes. Each block's shortest bench is run once at each of them, outside CI, with
`make crossed-corners` (benches/crossed_corners.py). Every figure comes from the schematic on transistors.

| Crossing | Meaning | Process | vdd (V) | Temperature (C) | rscale, cscale |
|---|---|---|---|---|---|
| ss_cold | slow and cold | ss | 0.665 | 0 | 1.2 |
| ff_hot_low_supply | fast and hot at low supply | ff | 0.665 | 100 | 0.8 |
| ss_small_passives | slow transistors, low R and C | ss | 0.665 | 100 | 0.8 |
| ff_large_passives | fast transistors, high R and C | ff | 0.735 | 0 | 1.2 |

## Benches

The command benches read their corner from a header written for the crossing (models of the process,
.temp, vdd, rscale, cscale and wire) through SIGNOFF_HEADER and the SIGNOFF_ variables, as signoff would
pass them. loop_filter, pump_cm and demux_timing run from their command lines. frontend, hogge, vco and
pdcp are called through their own functions with no corner name, because their command lines name a locked
corner or run more than the shortest bench (hogge.py always passes one, vco.py adds the drift box, pdcp.py
needs three seeds for its 3 sigma figure). The vco bench runs every band at both ends of the window. pdcp
runs 2 mismatch seeds at the window's middle and ends, so the 3 sigma row is not judged here.
pump_cm, given one job, runs its closed-loop run, ramps and held runs one after another. The divider
decks run through `signoff sim` with --corner for the process and --at for whichever of vdd, temp, rscale
and cscale the crossing moves from that process's locked corner, less those that the deck never uses.

A row of the configuration or specification judges a figure here when it is not a stretch row, has no
`at` of its own, and either names no corners or names the crossing's process. A bench that failed is a
miss with its reason, and every limit row of a failed bench is a miss for want of a figure.

## Run

Run at commit 84580ee, at most 8 ngspice runs of this run at once. It took 69.9 CPU minutes in all (the benches' own and their ngspice runs') and 9.8 minutes of wall time.

The run (commit 84580ee) had no uncommitted change under circuits/.

| Crossing | Met | Missed | No limit | Not judged |
|---|---|---|---|---|
| ss_cold | 16 | 0 | 123 | 4 |
| ff_hot_low_supply | 16 | 0 | 123 | 4 |
| ss_small_passives | 16 | 0 | 123 | 4 |
| ff_large_passives | 16 | 0 | 123 | 4 |

Note on divider at ff_large_passives: rscale left at the locked corner's, because the deck never uses it.

Note on divider_reset at ff_large_passives: rscale left at the locked corner's, because the deck never uses it.

Note on divider at ss_small_passives: rscale left at the locked corner's, because the deck never uses it.

Note on divider_reset at ss_small_passives: rscale left at the locked corner's, because the deck never uses it.

| Bench | ss_cold | ff_hot_low_supply | ss_small_passives | ff_large_passives |
|---|---|---|---|---|
| pump_cm | 4.5 | 4.3 | 4.4 | 4.4 |
| pdcp | 7.0 | 6.7 | 6.6 | 7.2 |
| vco | 2.7 | 2.6 | 2.5 | 2.6 |
| demux_timing | 1.7 | 1.6 | 1.4 | 1.5 |
| frontend_tran | 0.2 | 0.2 | 0.2 | 0.2 |
| divider_reset | 0.5 | 0.5 | 0.4 | 0.4 |
| divider | 0.2 | 0.2 | 0.2 | 0.2 |
| loop_filter | 0.0 | 0.0 | 0.0 | 0.0 |
| frontend_ac | 0.1 | 0.1 | 0.0 | 0.1 |
| hogge_latch | 0.1 | 0.1 | 0.1 | 0.1 |
| hogge_xor | 0.1 | 0.1 | 0.1 | 0.1 |
| hogge_converter | 0.9 | 0.9 | 0.9 | 0.9 |

CPU minutes of each bench at each crossing, with its ngspice runs. A blank is a bench that prints no
CPU time of its own in a part of the run that was measured only as a whole.

## ss_cold

Slow and cold: ss process, 0.665 V, 0 C, rscale and cscale 1.2, wire 1.

| Bench | Figure | Value | Limit | Row | Status |
|---|---|---|---|---|---|
| pump_cm | xor_high_v | 0.6642 | none in the configuration or specification | none | no limit |
| pump_cm | xor_low_v | 0.2881 | none in the configuration or specification | none | no limit |
| pump_cm | xor_ohms | 545.8 | none in the configuration or specification | none | no limit |
| pump_cm | window_low_v | 0.2311 | none in the configuration or specification | none | no limit |
| pump_cm | window_high_v | 0.4311 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_low_v | 0.3641 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_middle_v | 0.3638 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_high_v | 0.364 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_low_v | 0.363 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_middle_v | 0.3631 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_high_v | 0.3631 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_low_v | 0.3618 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_middle_v | 0.3623 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_high_v | 0.3619 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_low_v | 0.3601 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_middle_v | 0.3612 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_high_v | 0.3604 | none in the configuration or specification | none | no limit |
| pump_cm | difference_low_v | -0.1112 | none in the configuration or specification | none | no limit |
| pump_cm | difference_middle_v | 0.0001 | none in the configuration or specification | none | no limit |
| pump_cm | difference_high_v | 0.099 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_low_v | 0.2262 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_high_v | 0.4952 | none in the configuration or specification | none | no limit |
| pump_cm | cm_closed_v | 0.3609 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_drawn_low_mv | 78.3 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_drawn_high_mv | 75.5 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_offset_low_mv | 42.6 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_offset_high_mv | 39.8 | none in the configuration or specification | none | no limit |
| pump_cm | cm_spread_mv | 3.968 | at most 20 mV | pump_cm_spread | met |
| pump_cm | cm_error_mv | 2.343 | at most 15 mV | pump_cm_error | met |
| pump_cm | closed_error_mv | 0.3083 | at most 2 mV | pump_cm_closed | met |
| pump_cm | headroom_min_mv | 39.77 | at least 0 mV | pump_cm_headroom | met |
| pump_cm | headroom_drawn_mv | 75.51 | none in the configuration or specification | none | no limit |
| pump_cm | settle_us | 0.0046 | at most 0.05 us | pump_cm_settle | met |
| pump_cm | drift_mv_per_us | 1.362 | at most 2 mV/us | pump_cm_drift | met |
| pdcp | phase_error_ui | 0.0314 | at most 0.1 UI | phase_error | met |
| pdcp | phase_error_middle_ui | 0.0111 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_ends_ui | 0.0314 | none in the configuration or specification | none | no limit |
| pdcp | icp_code | 2 | none in the configuration or specification | none | no limit |
| pdcp | band | 14 | none in the configuration or specification | none | no limit |
| pdcp | kvco_ghz_per_v | 2.701 | none in the configuration or specification | none | no limit |
| pdcp | common_mode_v | 0.3621 | none in the configuration or specification | none | no limit |
| pdcp | common_spread_mv | 35.74 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_3sigma_ui | none | at most 0.1 UI | phase_error_3sigma | not judged: a 3 sigma figure needs three seeds or more |
| vco | f_low_ghz | 3.191 | at most 3.6 GHz | vco_low | met |
| vco | f_high_ghz | 5.141 | at least 4.4 GHz | vco_high | met |
| vco | hole_mhz | 0 | at most 0 MHz | vco_hole | met |
| vco | band_step_max_pct | 1.379 | none in the configuration or specification | none | no limit |
| vco | band_step_min_pct | 0.7836 | none in the configuration or specification | none | no limit |
| vco | tuning_min_pct | 12.91 | none in the configuration or specification | none | no limit |
| vco | drift_margin_temperature_pct | none | at least 0 % | drift_temperature | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_supply_pct | none | at least 0 % | drift_supply | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_pct | none | at least 0 % | drift_box | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| demux_timing | l4_first_setup_ps | 124.2 | none in the configuration or specification | none | no limit |
| demux_timing | l4_first_hold_ps | 117.6 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_setup_ps | 90.88 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_hold_ps | 147 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_setup_ps | 120.3 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_hold_ps | 365.2 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_setup_ps | 280.1 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_hold_ps | 205.1 | none in the configuration or specification | none | no limit |
| demux_timing | word_setup_ps | 336.7 | none in the configuration or specification | none | no limit |
| demux_timing | word_hold_ps | 626.4 | none in the configuration or specification | none | no limit |
| demux_timing | word_centre_error_ps | -144.8 | none in the configuration or specification | none | no limit |
| demux_timing | din_earliest_ps | 626.4 | none in the configuration or specification | none | no limit |
| demux_timing | din_latest_ps | 663.3 | none in the configuration or specification | none | no limit |
| demux_timing | c2c_delay_ps | 41.04 | none in the configuration or specification | none | no limit |
| demux_timing | divider_delay_ps | 39.67 | none in the configuration or specification | none | no limit |
| demux_timing | l3_clock_shift_ps | 161.6 | none in the configuration or specification | none | no limit |
| demux_timing | data_offset_ps | -2.704 | none in the configuration or specification | none | no limit |
| demux_timing | bit_errors | 0 | none in the configuration or specification | none | no limit |
| demux_timing | bits_checked | 40 | none in the configuration or specification | none | no limit |
| demux_timing | alignment | 21 | none in the configuration or specification | none | no limit |
| demux_timing | chain_current_ma | 0.1014 | none in the configuration or specification | none | no limit |
| demux_timing | demux_current_ma | 0.06717 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_p_v | 0.3544 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_n_v | 0.3537 | none in the configuration or specification | none | no limit |
| frontend_tran | la_high_v | 0.6672 | none in the configuration or specification | none | no limit |
| frontend_tran | la_low_v | 0.3128 | none in the configuration or specification | none | no limit |
| frontend_tran | ctle_ma | 1.518 | none in the configuration or specification | none | no limit |
| frontend_tran | la_ma | 2.344 | none in the configuration or specification | none | no limit |
| divider_reset | edge_one | 2.999e-11 | none in the configuration or specification | none | no limit |
| divider_reset | release | 4.61e-09 | none in the configuration or specification | none | no limit |
| divider_reset | held1 | 2.202e-06 | none in the configuration or specification | none | no limit |
| divider_reset | held2 | 2.216e-06 | none in the configuration or specification | none | no limit |
| divider_reset | held3 | 2.208e-06 | none in the configuration or specification | none | no limit |
| divider_reset | before_errors | 28 | at least 1 states | divider_reset_seen | met |
| divider_reset | order_errors | 0 | at most 0 states | divider_reset_order | met |
| divider_reset | held_high | 0 | none in the configuration or specification | none | no limit |
| divider | clock_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div1_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div2_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div3_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div1_high | 1.681e-10 | none in the configuration or specification | none | no limit |
| divider | word_high | 6.671e-10 | none in the configuration or specification | none | no limit |
| divider | c2_max | 0.6718 | none in the configuration or specification | none | no limit |
| divider | c2_min | -0.0065 | none in the configuration or specification | none | no limit |
| divider | word_max | 0.6696 | none in the configuration or specification | none | no limit |
| divider | word_min | -0.004533 | none in the configuration or specification | none | no limit |
| divider | div1_ratio | 1 | at least 0.999, at most 1.001 ratio | divider_toggle_first | met |
| divider | div2_ratio | 1 | at least 0.999, at most 1.001 ratio | divider_toggle_second | met |
| divider | div3_ratio | 1 | at least 0.999, at most 1.001 ratio | divider_toggle_word | met |
| divider | div1_duty | 0.5044 | none in the configuration or specification | none | no limit |
| divider | word_duty | 0.5003 | none in the configuration or specification | none | no limit |
| divider | swing_min_v | 0.6741 | at least 0.6 V | divider_swing | met |
| loop_filter | vctrl_at_zero_v | 0.331 | none in the configuration or specification | none | no limit |
| loop_filter | gain_middle | 0.9431 | none in the configuration or specification | none | no limit |
| loop_filter | gain_min_window | 0.869 | none in the configuration or specification | none | no limit |
| loop_filter | gain_max_window | 1.053 | none in the configuration or specification | none | no limit |
| loop_filter | held_1_v | 0.2639 | none in the configuration or specification | none | no limit |
| loop_filter | held_2_v | 0.3311 | none in the configuration or specification | none | no limit |
| loop_filter | held_3_v | 0.3996 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code0 | 3.037 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code7 | 11.29 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_dc_db | 1.632 | none in the configuration or specification | none | no limit |
| frontend_ac | la_db | 14.07 | none in the configuration or specification | none | no limit |
| frontend_ac | la_bw_ghz | 20.52 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_ma | 1.512 | none in the configuration or specification | none | no limit |
| frontend_ac | la_ma | 2.315 | none in the configuration or specification | none | no limit |
| frontend_ac | pad_cm | 0.5 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_cm | 0.5062 | none in the configuration or specification | none | no limit |
| frontend_ac | middle_cm | 0.4906 | none in the configuration or specification | none | no limit |
| frontend_ac | la_cm | 0.4921 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_ps | 6.826 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_ps | 7.149 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_spread_ps | 0.003 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_spread_ps | 0.0163 | none in the configuration or specification | none | no limit |
| hogge_latch | latch_skew_ps | 0.3232 | none in the configuration or specification | none | no limit |
| hogge_latch | swing_v | 0.4014 | none in the configuration or specification | none | no limit |
| hogge_latch | supply_ma | 0.634 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_fall_ps | 3.935 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_rise_ps | 3.937 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_fall_ps | 3.938 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_rise_ps | 3.934 | none in the configuration or specification | none | no limit |
| hogge_xor | xor_skew_ps | -0.0005 | none in the configuration or specification | none | no limit |
| hogge_xor | input_skew_ps | -0.0001 | none in the configuration or specification | none | no limit |
| hogge_xor | swing_v | 0.3769 | none in the configuration or specification | none | no limit |
| hogge_xor | supply_ma | 0.6291 | none in the configuration or specification | none | no limit |
| hogge_converter | distortion_ps | 1.113 | none in the configuration or specification | none | no limit |
| hogge_converter | duty_error_pct | 0.2226 | none in the configuration or specification | none | no limit |
| hogge_converter | delay_ps | 16.8 | none in the configuration or specification | none | no limit |
| hogge_converter | out_low_v | -0.0219 | none in the configuration or specification | none | no limit |
| hogge_converter | out_high_v | 0.6869 | none in the configuration or specification | none | no limit |
| hogge_converter | supply_ma | 0.0723 | none in the configuration or specification | none | no limit |

## ff_hot_low_supply

Fast and hot at low supply: ff process, 0.665 V, 100 C, rscale and cscale 0.8, wire 1.

| Bench | Figure | Value | Limit | Row | Status |
|---|---|---|---|---|---|
| pump_cm | xor_high_v | 0.6457 | none in the configuration or specification | none | no limit |
| pump_cm | xor_low_v | 0.2985 | none in the configuration or specification | none | no limit |
| pump_cm | xor_ohms | 330 | none in the configuration or specification | none | no limit |
| pump_cm | window_low_v | 0.2327 | none in the configuration or specification | none | no limit |
| pump_cm | window_high_v | 0.4327 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_low_v | 0.3662 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_middle_v | 0.3655 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_high_v | 0.3661 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_low_v | 0.364 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_middle_v | 0.3639 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_high_v | 0.364 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_low_v | 0.3618 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_middle_v | 0.3621 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_high_v | 0.3618 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_low_v | 0.359 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_middle_v | 0.3599 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_high_v | 0.359 | none in the configuration or specification | none | no limit |
| pump_cm | difference_low_v | -0.103 | none in the configuration or specification | none | no limit |
| pump_cm | difference_middle_v | 0 | none in the configuration or specification | none | no limit |
| pump_cm | difference_high_v | 0.1017 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_low_v | 0.2562 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_high_v | 0.4622 | none in the configuration or specification | none | no limit |
| pump_cm | cm_closed_v | 0.36 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_drawn_low_mv | 51.3 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_drawn_high_mv | 44.5 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_offset_low_mv | 15.5 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_offset_high_mv | 8.8 | none in the configuration or specification | none | no limit |
| pump_cm | cm_spread_mv | 7.174 | at most 20 mV | pump_cm_spread | met |
| pump_cm | cm_error_mv | 3.725 | at most 15 mV | pump_cm_error | met |
| pump_cm | closed_error_mv | 0.1696 | at most 2 mV | pump_cm_closed | met |
| pump_cm | headroom_min_mv | 8.773 | at least 0 mV | pump_cm_headroom | met |
| pump_cm | headroom_drawn_mv | 44.51 | none in the configuration or specification | none | no limit |
| pump_cm | settle_us | 0.0061 | at most 0.05 us | pump_cm_settle | met |
| pump_cm | drift_mv_per_us | 0.9963 | at most 2 mV/us | pump_cm_drift | met |
| pdcp | phase_error_ui | 0.0263 | at most 0.1 UI | phase_error | met |
| pdcp | phase_error_middle_ui | 0.0024 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_ends_ui | 0.0263 | none in the configuration or specification | none | no limit |
| pdcp | icp_code | 1 | none in the configuration or specification | none | no limit |
| pdcp | band | 10 | none in the configuration or specification | none | no limit |
| pdcp | kvco_ghz_per_v | 3.181 | none in the configuration or specification | none | no limit |
| pdcp | common_mode_v | 0.3616 | none in the configuration or specification | none | no limit |
| pdcp | common_spread_mv | 35.74 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_3sigma_ui | none | at most 0.1 UI | phase_error_3sigma | not judged: a 3 sigma figure needs three seeds or more |
| vco | f_low_ghz | 3.222 | at most 3.6 GHz | vco_low | met |
| vco | f_high_ghz | 5.816 | at least 4.4 GHz | vco_high | met |
| vco | hole_mhz | 0 | at most 0 MHz | vco_hole | met |
| vco | band_step_max_pct | 1.798 | none in the configuration or specification | none | no limit |
| vco | band_step_min_pct | 0.937 | none in the configuration or specification | none | no limit |
| vco | tuning_min_pct | 15.93 | none in the configuration or specification | none | no limit |
| vco | drift_margin_temperature_pct | none | at least 0 % | drift_temperature | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_supply_pct | none | at least 0 % | drift_supply | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_pct | none | at least 0 % | drift_box | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| demux_timing | l4_first_setup_ps | 98.3 | none in the configuration or specification | none | no limit |
| demux_timing | l4_first_hold_ps | 150.4 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_setup_ps | 78.75 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_hold_ps | 166.6 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_setup_ps | 183.6 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_hold_ps | 306.7 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_setup_ps | 328.8 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_hold_ps | 161.2 | none in the configuration or specification | none | no limit |
| demux_timing | word_setup_ps | 424.9 | none in the configuration or specification | none | no limit |
| demux_timing | word_hold_ps | 558.6 | none in the configuration or specification | none | no limit |
| demux_timing | word_centre_error_ps | -66.84 | none in the configuration or specification | none | no limit |
| demux_timing | din_earliest_ps | 558.6 | none in the configuration or specification | none | no limit |
| demux_timing | din_latest_ps | 575.1 | none in the configuration or specification | none | no limit |
| demux_timing | c2c_delay_ps | 27.03 | none in the configuration or specification | none | no limit |
| demux_timing | divider_delay_ps | 26.49 | none in the configuration or specification | none | no limit |
| demux_timing | l3_clock_shift_ps | 142.1 | none in the configuration or specification | none | no limit |
| demux_timing | data_offset_ps | -1.805 | none in the configuration or specification | none | no limit |
| demux_timing | bit_errors | 0 | none in the configuration or specification | none | no limit |
| demux_timing | bits_checked | 40 | none in the configuration or specification | none | no limit |
| demux_timing | alignment | 21 | none in the configuration or specification | none | no limit |
| demux_timing | chain_current_ma | 0.0872 | none in the configuration or specification | none | no limit |
| demux_timing | demux_current_ma | 0.05243 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_p_v | 0.3439 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_n_v | 0.3424 | none in the configuration or specification | none | no limit |
| frontend_tran | la_high_v | 0.6545 | none in the configuration or specification | none | no limit |
| frontend_tran | la_low_v | 0.3106 | none in the configuration or specification | none | no limit |
| frontend_tran | ctle_ma | 2.415 | none in the configuration or specification | none | no limit |
| frontend_tran | la_ma | 3.666 | none in the configuration or specification | none | no limit |
| divider_reset | edge_one | 2.307e-11 | none in the configuration or specification | none | no limit |
| divider_reset | release | 4.61e-09 | none in the configuration or specification | none | no limit |
| divider_reset | held1 | 0.0001357 | none in the configuration or specification | none | no limit |
| divider_reset | held2 | 0.0001357 | none in the configuration or specification | none | no limit |
| divider_reset | held3 | 0.0001355 | none in the configuration or specification | none | no limit |
| divider_reset | before_errors | 28 | at least 1 states | divider_reset_seen | met |
| divider_reset | order_errors | 0 | at most 0 states | divider_reset_order | met |
| divider_reset | held_high | 0 | none in the configuration or specification | none | no limit |
| divider | clock_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div1_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div2_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div3_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div1_high | 1.685e-10 | none in the configuration or specification | none | no limit |
| divider | word_high | 6.681e-10 | none in the configuration or specification | none | no limit |
| divider | c2_max | 0.6732 | none in the configuration or specification | none | no limit |
| divider | c2_min | -0.007457 | none in the configuration or specification | none | no limit |
| divider | word_max | 0.6712 | none in the configuration or specification | none | no limit |
| divider | word_min | -0.005796 | none in the configuration or specification | none | no limit |
| divider | div1_ratio | 1 | at least 0.999, at most 1.001 ratio | divider_toggle_first | met |
| divider | div2_ratio | 1 | at least 0.999, at most 1.001 ratio | divider_toggle_second | met |
| divider | div3_ratio | 1 | at least 0.999, at most 1.001 ratio | divider_toggle_word | met |
| divider | div1_duty | 0.5054 | none in the configuration or specification | none | no limit |
| divider | word_duty | 0.5011 | none in the configuration or specification | none | no limit |
| divider | swing_min_v | 0.677 | at least 0.6 V | divider_swing | met |
| loop_filter | vctrl_at_zero_v | 0.3327 | none in the configuration or specification | none | no limit |
| loop_filter | gain_middle | 0.9791 | none in the configuration or specification | none | no limit |
| loop_filter | gain_min_window | 0.9657 | none in the configuration or specification | none | no limit |
| loop_filter | gain_max_window | 0.9849 | none in the configuration or specification | none | no limit |
| loop_filter | held_1_v | 0.2613 | none in the configuration or specification | none | no limit |
| loop_filter | held_2_v | 0.3328 | none in the configuration or specification | none | no limit |
| loop_filter | held_3_v | 0.3992 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code0 | 1.089 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code7 | 7.587 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_dc_db | 0.6808 | none in the configuration or specification | none | no limit |
| frontend_ac | la_db | 11 | none in the configuration or specification | none | no limit |
| frontend_ac | la_bw_ghz | 30.12 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_ma | 2.423 | none in the configuration or specification | none | no limit |
| frontend_ac | la_ma | 3.674 | none in the configuration or specification | none | no limit |
| frontend_ac | pad_cm | 0.5 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_cm | 0.4954 | none in the configuration or specification | none | no limit |
| frontend_ac | middle_cm | 0.4805 | none in the configuration or specification | none | no limit |
| frontend_ac | la_cm | 0.4821 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_ps | 5.663 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_ps | 3.114 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_spread_ps | 0.0045 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_spread_ps | 0.0216 | none in the configuration or specification | none | no limit |
| hogge_latch | latch_skew_ps | -2.549 | none in the configuration or specification | none | no limit |
| hogge_latch | swing_v | 0.3872 | none in the configuration or specification | none | no limit |
| hogge_latch | supply_ma | 0.9875 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_fall_ps | 2.61 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_rise_ps | 2.61 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_fall_ps | 2.611 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_rise_ps | 2.61 | none in the configuration or specification | none | no limit |
| hogge_xor | xor_skew_ps | -0.0005 | none in the configuration or specification | none | no limit |
| hogge_xor | input_skew_ps | -0.0003 | none in the configuration or specification | none | no limit |
| hogge_xor | swing_v | 0.348 | none in the configuration or specification | none | no limit |
| hogge_xor | supply_ma | 0.9657 | none in the configuration or specification | none | no limit |
| hogge_converter | distortion_ps | 2.452 | none in the configuration or specification | none | no limit |
| hogge_converter | duty_error_pct | 0.4903 | none in the configuration or specification | none | no limit |
| hogge_converter | delay_ps | 13.61 | none in the configuration or specification | none | no limit |
| hogge_converter | out_low_v | -0.0208 | none in the configuration or specification | none | no limit |
| hogge_converter | out_high_v | 0.6854 | none in the configuration or specification | none | no limit |
| hogge_converter | supply_ma | 0.0995 | none in the configuration or specification | none | no limit |

## ss_small_passives

Slow transistors, low R and C: ss process, 0.665 V, 100 C, rscale and cscale 0.8, wire 1.

| Bench | Figure | Value | Limit | Row | Status |
|---|---|---|---|---|---|
| pump_cm | xor_high_v | 0.6381 | none in the configuration or specification | none | no limit |
| pump_cm | xor_low_v | 0.3412 | none in the configuration or specification | none | no limit |
| pump_cm | xor_ohms | 343.9 | none in the configuration or specification | none | no limit |
| pump_cm | window_low_v | 0.2313 | none in the configuration or specification | none | no limit |
| pump_cm | window_high_v | 0.4313 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_low_v | 0.3656 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_middle_v | 0.3652 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_high_v | 0.3656 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_low_v | 0.3637 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_middle_v | 0.3637 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_high_v | 0.3637 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_low_v | 0.3617 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_middle_v | 0.362 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_high_v | 0.3617 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_low_v | 0.3589 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_middle_v | 0.3597 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_high_v | 0.3589 | none in the configuration or specification | none | no limit |
| pump_cm | difference_low_v | -0.1015 | none in the configuration or specification | none | no limit |
| pump_cm | difference_middle_v | 0 | none in the configuration or specification | none | no limit |
| pump_cm | difference_high_v | 0.1013 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_low_v | 0.2652 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_high_v | 0.4557 | none in the configuration or specification | none | no limit |
| pump_cm | cm_closed_v | 0.3598 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_drawn_low_mv | 43 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_drawn_high_mv | 39.3 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_offset_low_mv | 7.2 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_offset_high_mv | 3.5 | none in the configuration or specification | none | no limit |
| pump_cm | cm_spread_mv | 6.753 | at most 20 mV | pump_cm_spread | met |
| pump_cm | cm_error_mv | 3.529 | at most 15 mV | pump_cm_error | met |
| pump_cm | closed_error_mv | 0.0607 | at most 2 mV | pump_cm_closed | met |
| pump_cm | headroom_min_mv | 3.548 | at least 0 mV | pump_cm_headroom | met |
| pump_cm | headroom_drawn_mv | 39.29 | none in the configuration or specification | none | no limit |
| pump_cm | settle_us | 0.007 | at most 0.05 us | pump_cm_settle | met |
| pump_cm | drift_mv_per_us | 0.7265 | at most 2 mV/us | pump_cm_drift | met |
| pdcp | phase_error_ui | 0.0294 | at most 0.1 UI | phase_error | met |
| pdcp | phase_error_middle_ui | 0.0131 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_ends_ui | 0.0294 | none in the configuration or specification | none | no limit |
| pdcp | icp_code | 2 | none in the configuration or specification | none | no limit |
| pdcp | band | 12 | none in the configuration or specification | none | no limit |
| pdcp | kvco_ghz_per_v | 2.709 | none in the configuration or specification | none | no limit |
| pdcp | common_mode_v | 0.3617 | none in the configuration or specification | none | no limit |
| pdcp | common_spread_mv | 35.74 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_3sigma_ui | none | at most 0.1 UI | phase_error_3sigma | not judged: a 3 sigma figure needs three seeds or more |
| vco | f_low_ghz | 3.243 | at most 3.6 GHz | vco_low | met |
| vco | f_high_ghz | 5.216 | at least 4.4 GHz | vco_high | met |
| vco | hole_mhz | 0 | at most 0 MHz | vco_hole | met |
| vco | band_step_max_pct | 1.352 | none in the configuration or specification | none | no limit |
| vco | band_step_min_pct | 0.826 | none in the configuration or specification | none | no limit |
| vco | tuning_min_pct | 13.38 | none in the configuration or specification | none | no limit |
| vco | drift_margin_temperature_pct | none | at least 0 % | drift_temperature | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_supply_pct | none | at least 0 % | drift_supply | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_pct | none | at least 0 % | drift_box | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| demux_timing | l4_first_setup_ps | 123.5 | none in the configuration or specification | none | no limit |
| demux_timing | l4_first_hold_ps | 120.6 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_setup_ps | 90.57 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_hold_ps | 148.3 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_setup_ps | 148 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_hold_ps | 338.4 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_setup_ps | 306.8 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_hold_ps | 179.2 | none in the configuration or specification | none | no limit |
| demux_timing | word_setup_ps | 375.1 | none in the configuration or specification | none | no limit |
| demux_timing | word_hold_ps | 592.3 | none in the configuration or specification | none | no limit |
| demux_timing | word_centre_error_ps | -108.6 | none in the configuration or specification | none | no limit |
| demux_timing | din_earliest_ps | 592.3 | none in the configuration or specification | none | no limit |
| demux_timing | din_latest_ps | 624.9 | none in the configuration or specification | none | no limit |
| demux_timing | c2c_delay_ps | 36.95 | none in the configuration or specification | none | no limit |
| demux_timing | divider_delay_ps | 36.04 | none in the configuration or specification | none | no limit |
| demux_timing | l3_clock_shift_ps | 148.5 | none in the configuration or specification | none | no limit |
| demux_timing | data_offset_ps | -1.096 | none in the configuration or specification | none | no limit |
| demux_timing | bit_errors | 0 | none in the configuration or specification | none | no limit |
| demux_timing | bits_checked | 40 | none in the configuration or specification | none | no limit |
| demux_timing | alignment | 21 | none in the configuration or specification | none | no limit |
| demux_timing | chain_current_ma | 0.07877 | none in the configuration or specification | none | no limit |
| demux_timing | demux_current_ma | 0.0494 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_p_v | 0.3083 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_n_v | 0.3071 | none in the configuration or specification | none | no limit |
| frontend_tran | la_high_v | 0.6479 | none in the configuration or specification | none | no limit |
| frontend_tran | la_low_v | 0.3396 | none in the configuration or specification | none | no limit |
| frontend_tran | ctle_ma | 2.255 | none in the configuration or specification | none | no limit |
| frontend_tran | la_ma | 3.417 | none in the configuration or specification | none | no limit |
| divider_reset | edge_one | 2.755e-11 | none in the configuration or specification | none | no limit |
| divider_reset | release | 4.61e-09 | none in the configuration or specification | none | no limit |
| divider_reset | held1 | 0.0001099 | none in the configuration or specification | none | no limit |
| divider_reset | held2 | 0.0001099 | none in the configuration or specification | none | no limit |
| divider_reset | held3 | 0.0001097 | none in the configuration or specification | none | no limit |
| divider_reset | before_errors | 28 | at least 1 states | divider_reset_seen | met |
| divider_reset | order_errors | 0 | at most 0 states | divider_reset_order | met |
| divider_reset | held_high | 0 | none in the configuration or specification | none | no limit |
| divider | clock_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div1_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div2_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div3_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div1_high | 1.687e-10 | none in the configuration or specification | none | no limit |
| divider | word_high | 6.678e-10 | none in the configuration or specification | none | no limit |
| divider | c2_max | 0.6723 | none in the configuration or specification | none | no limit |
| divider | c2_min | -0.006178 | none in the configuration or specification | none | no limit |
| divider | word_max | 0.6701 | none in the configuration or specification | none | no limit |
| divider | word_min | -0.004549 | none in the configuration or specification | none | no limit |
| divider | div1_ratio | 1 | at least 0.999, at most 1.001 ratio | divider_toggle_first | met |
| divider | div2_ratio | 1 | at least 0.999, at most 1.001 ratio | divider_toggle_second | met |
| divider | div3_ratio | 1 | at least 0.999, at most 1.001 ratio | divider_toggle_word | met |
| divider | div1_duty | 0.5061 | none in the configuration or specification | none | no limit |
| divider | word_duty | 0.5009 | none in the configuration or specification | none | no limit |
| divider | swing_min_v | 0.6746 | at least 0.6 V | divider_swing | met |
| loop_filter | vctrl_at_zero_v | 0.3313 | none in the configuration or specification | none | no limit |
| loop_filter | gain_middle | 0.9775 | none in the configuration or specification | none | no limit |
| loop_filter | gain_min_window | 0.9695 | none in the configuration or specification | none | no limit |
| loop_filter | gain_max_window | 0.9976 | none in the configuration or specification | none | no limit |
| loop_filter | held_1_v | 0.265 | none in the configuration or specification | none | no limit |
| loop_filter | held_2_v | 0.3313 | none in the configuration or specification | none | no limit |
| loop_filter | held_3_v | 0.3929 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code0 | 1.076 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code7 | 7.094 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_dc_db | -0.2534 | none in the configuration or specification | none | no limit |
| frontend_ac | la_db | 6.741 | none in the configuration or specification | none | no limit |
| frontend_ac | la_bw_ghz | 34.92 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_ma | 2.259 | none in the configuration or specification | none | no limit |
| frontend_ac | la_ma | 3.409 | none in the configuration or specification | none | no limit |
| frontend_ac | pad_cm | 0.5 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_cm | 0.5069 | none in the configuration or specification | none | no limit |
| frontend_ac | middle_cm | 0.4937 | none in the configuration or specification | none | no limit |
| frontend_ac | la_cm | 0.4954 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_ps | 5.629 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_ps | 1.427 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_spread_ps | 0.001 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_spread_ps | 0.0085 | none in the configuration or specification | none | no limit |
| hogge_latch | latch_skew_ps | -4.203 | none in the configuration or specification | none | no limit |
| hogge_latch | swing_v | 0.3695 | none in the configuration or specification | none | no limit |
| hogge_latch | supply_ma | 0.8974 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_fall_ps | 2.643 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_rise_ps | 2.643 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_fall_ps | 2.643 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_rise_ps | 2.643 | none in the configuration or specification | none | no limit |
| hogge_xor | xor_skew_ps | -0.0001 | none in the configuration or specification | none | no limit |
| hogge_xor | input_skew_ps | -0.0001 | none in the configuration or specification | none | no limit |
| hogge_xor | swing_v | 0.297 | none in the configuration or specification | none | no limit |
| hogge_xor | supply_ma | 0.8777 | none in the configuration or specification | none | no limit |
| hogge_converter | distortion_ps | 0.6676 | none in the configuration or specification | none | no limit |
| hogge_converter | duty_error_pct | 0.1335 | none in the configuration or specification | none | no limit |
| hogge_converter | delay_ps | 17.99 | none in the configuration or specification | none | no limit |
| hogge_converter | out_low_v | -0.017 | none in the configuration or specification | none | no limit |
| hogge_converter | out_high_v | 0.6833 | none in the configuration or specification | none | no limit |
| hogge_converter | supply_ma | 0.0846 | none in the configuration or specification | none | no limit |

## ff_large_passives

Fast transistors, high R and C: ff process, 0.735 V, 0 C, rscale and cscale 1.2, wire 1.

| Bench | Figure | Value | Limit | Row | Status |
|---|---|---|---|---|---|
| pump_cm | xor_high_v | 0.7337 | none in the configuration or specification | none | no limit |
| pump_cm | xor_low_v | 0.2872 | none in the configuration or specification | none | no limit |
| pump_cm | xor_ohms | 533.5 | none in the configuration or specification | none | no limit |
| pump_cm | window_low_v | 0.2674 | none in the configuration or specification | none | no limit |
| pump_cm | window_high_v | 0.4674 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_low_v | 0.4027 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_middle_v | 0.4022 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_high_v | 0.4026 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_low_v | 0.4016 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_middle_v | 0.4015 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_high_v | 0.4016 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_low_v | 0.4003 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_middle_v | 0.4006 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_high_v | 0.4003 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_low_v | 0.3985 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_middle_v | 0.3995 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_high_v | 0.3987 | none in the configuration or specification | none | no limit |
| pump_cm | difference_low_v | -0.107 | none in the configuration or specification | none | no limit |
| pump_cm | difference_middle_v | 0 | none in the configuration or specification | none | no limit |
| pump_cm | difference_high_v | 0.1009 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_low_v | 0.2888 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_high_v | 0.5228 | none in the configuration or specification | none | no limit |
| pump_cm | cm_closed_v | 0.3994 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_drawn_low_mv | 56.2 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_drawn_high_mv | 66.6 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_offset_low_mv | 20.5 | none in the configuration or specification | none | no limit |
| pump_cm | headroom_offset_high_mv | 30.9 | none in the configuration or specification | none | no limit |
| pump_cm | cm_spread_mv | 4.151 | at most 20 mV | pump_cm_spread | met |
| pump_cm | cm_error_mv | 2.126 | at most 15 mV | pump_cm_error | met |
| pump_cm | closed_error_mv | 0.0651 | at most 2 mV | pump_cm_closed | met |
| pump_cm | headroom_min_mv | 20.5 | at least 0 mV | pump_cm_headroom | met |
| pump_cm | headroom_drawn_mv | 56.24 | none in the configuration or specification | none | no limit |
| pump_cm | settle_us | 0.0041 | at most 0.05 us | pump_cm_settle | met |
| pump_cm | drift_mv_per_us | 0.7256 | at most 2 mV/us | pump_cm_drift | met |
| pdcp | phase_error_ui | 0.0731 | at most 0.1 UI | phase_error | met |
| pdcp | phase_error_middle_ui | 0.0223 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_ends_ui | 0.0731 | none in the configuration or specification | none | no limit |
| pdcp | icp_code | 0 | none in the configuration or specification | none | no limit |
| pdcp | band | 15 | none in the configuration or specification | none | no limit |
| pdcp | kvco_ghz_per_v | 3.512 | none in the configuration or specification | none | no limit |
| pdcp | common_mode_v | 0.4002 | none in the configuration or specification | none | no limit |
| pdcp | common_spread_mv | 35.74 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_3sigma_ui | none | at most 0.1 UI | phase_error_3sigma | not judged: a 3 sigma figure needs three seeds or more |
| vco | f_low_ghz | 3.087 | at most 3.6 GHz | vco_low | met |
| vco | f_high_ghz | 5.696 | at least 4.4 GHz | vco_high | met |
| vco | hole_mhz | 0 | at most 0 MHz | vco_hole | met |
| vco | band_step_max_pct | 1.903 | none in the configuration or specification | none | no limit |
| vco | band_step_min_pct | 1.002 | none in the configuration or specification | none | no limit |
| vco | tuning_min_pct | 16.14 | none in the configuration or specification | none | no limit |
| vco | drift_margin_temperature_pct | none | at least 0 % | drift_temperature | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_supply_pct | none | at least 0 % | drift_supply | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_pct | none | at least 0 % | drift_box | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| demux_timing | l4_first_setup_ps | 89.76 | none in the configuration or specification | none | no limit |
| demux_timing | l4_first_hold_ps | 158 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_setup_ps | 73.85 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_hold_ps | 170.8 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_setup_ps | 176.6 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_hold_ps | 314.2 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_setup_ps | 317.9 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_hold_ps | 172.7 | none in the configuration or specification | none | no limit |
| demux_timing | word_setup_ps | 412.4 | none in the configuration or specification | none | no limit |
| demux_timing | word_hold_ps | 572.4 | none in the configuration or specification | none | no limit |
| demux_timing | word_centre_error_ps | -79.99 | none in the configuration or specification | none | no limit |
| demux_timing | din_earliest_ps | 572.4 | none in the configuration or specification | none | no limit |
| demux_timing | din_latest_ps | 587.6 | none in the configuration or specification | none | no limit |
| demux_timing | c2c_delay_ps | 27.15 | none in the configuration or specification | none | no limit |
| demux_timing | divider_delay_ps | 26.24 | none in the configuration or specification | none | no limit |
| demux_timing | l3_clock_shift_ps | 150.3 | none in the configuration or specification | none | no limit |
| demux_timing | data_offset_ps | -3.057 | none in the configuration or specification | none | no limit |
| demux_timing | bit_errors | 0 | none in the configuration or specification | none | no limit |
| demux_timing | bits_checked | 40 | none in the configuration or specification | none | no limit |
| demux_timing | alignment | 21 | none in the configuration or specification | none | no limit |
| demux_timing | chain_current_ma | 0.1225 | none in the configuration or specification | none | no limit |
| demux_timing | demux_current_ma | 0.07845 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_p_v | 0.4231 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_n_v | 0.4221 | none in the configuration or specification | none | no limit |
| frontend_tran | la_high_v | 0.7374 | none in the configuration or specification | none | no limit |
| frontend_tran | la_low_v | 0.3143 | none in the configuration or specification | none | no limit |
| frontend_tran | ctle_ma | 1.786 | none in the configuration or specification | none | no limit |
| frontend_tran | la_ma | 2.779 | none in the configuration or specification | none | no limit |
| divider_reset | edge_one | 2.319e-11 | none in the configuration or specification | none | no limit |
| divider_reset | release | 4.61e-09 | none in the configuration or specification | none | no limit |
| divider_reset | held1 | 3.038e-06 | none in the configuration or specification | none | no limit |
| divider_reset | held2 | 3.083e-06 | none in the configuration or specification | none | no limit |
| divider_reset | held3 | 3.073e-06 | none in the configuration or specification | none | no limit |
| divider_reset | before_errors | 28 | at least 1 states | divider_reset_seen | met |
| divider_reset | order_errors | 0 | at most 0 states | divider_reset_order | met |
| divider_reset | held_high | 0 | none in the configuration or specification | none | no limit |
| divider | clock_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div1_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div2_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div3_period | 1.333e-09 | none in the configuration or specification | none | no limit |
| divider | div1_high | 1.682e-10 | none in the configuration or specification | none | no limit |
| divider | word_high | 6.679e-10 | none in the configuration or specification | none | no limit |
| divider | c2_max | 0.7433 | none in the configuration or specification | none | no limit |
| divider | c2_min | -0.008457 | none in the configuration or specification | none | no limit |
| divider | word_max | 0.7408 | none in the configuration or specification | none | no limit |
| divider | word_min | -0.006175 | none in the configuration or specification | none | no limit |
| divider | div1_ratio | 1 | at least 0.999, at most 1.001 ratio | divider_toggle_first | met |
| divider | div2_ratio | 1 | at least 0.999, at most 1.001 ratio | divider_toggle_second | met |
| divider | div3_ratio | 1 | at least 0.999, at most 1.001 ratio | divider_toggle_word | met |
| divider | div1_duty | 0.5046 | none in the configuration or specification | none | no limit |
| divider | word_duty | 0.5009 | none in the configuration or specification | none | no limit |
| divider | swing_min_v | 0.747 | at least 0.6 V | divider_swing | met |
| loop_filter | vctrl_at_zero_v | 0.3674 | none in the configuration or specification | none | no limit |
| loop_filter | gain_middle | 0.9766 | none in the configuration or specification | none | no limit |
| loop_filter | gain_min_window | 0.8732 | none in the configuration or specification | none | no limit |
| loop_filter | gain_max_window | 0.9966 | none in the configuration or specification | none | no limit |
| loop_filter | held_1_v | 0.2847 | none in the configuration or specification | none | no limit |
| loop_filter | held_2_v | 0.3674 | none in the configuration or specification | none | no limit |
| loop_filter | held_3_v | 0.4468 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code0 | 3.228 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code7 | 12.2 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_dc_db | 2.768 | none in the configuration or specification | none | no limit |
| frontend_ac | la_db | 18.95 | none in the configuration or specification | none | no limit |
| frontend_ac | la_bw_ghz | 16.56 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_ma | 1.779 | none in the configuration or specification | none | no limit |
| frontend_ac | la_ma | 2.784 | none in the configuration or specification | none | no limit |
| frontend_ac | pad_cm | 0.5 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_cm | 0.5482 | none in the configuration or specification | none | no limit |
| frontend_ac | middle_cm | 0.525 | none in the configuration or specification | none | no limit |
| frontend_ac | la_cm | 0.5274 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_ps | 6.373 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_ps | 5.849 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_spread_ps | 0.0137 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_spread_ps | 0.0991 | none in the configuration or specification | none | no limit |
| hogge_latch | latch_skew_ps | -0.5241 | none in the configuration or specification | none | no limit |
| hogge_latch | swing_v | 0.4497 | none in the configuration or specification | none | no limit |
| hogge_latch | supply_ma | 0.7639 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_fall_ps | 3.883 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_rise_ps | 3.882 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_fall_ps | 3.889 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_rise_ps | 3.881 | none in the configuration or specification | none | no limit |
| hogge_xor | xor_skew_ps | -0.004 | none in the configuration or specification | none | no limit |
| hogge_xor | input_skew_ps | -0.0026 | none in the configuration or specification | none | no limit |
| hogge_xor | swing_v | 0.4511 | none in the configuration or specification | none | no limit |
| hogge_xor | supply_ma | 0.749 | none in the configuration or specification | none | no limit |
| hogge_converter | distortion_ps | 2.544 | none in the configuration or specification | none | no limit |
| hogge_converter | duty_error_pct | 0.5088 | none in the configuration or specification | none | no limit |
| hogge_converter | delay_ps | 12.08 | none in the configuration or specification | none | no limit |
| hogge_converter | out_low_v | -0.0265 | none in the configuration or specification | none | no limit |
| hogge_converter | out_high_v | 0.7592 | none in the configuration or specification | none | no limit |
| hogge_converter | supply_ma | 0.102 | none in the configuration or specification | none | no limit |

## Causes of the misses

No row is missed in the run above, on the schematic with transistors. The static phase error of its two seeds
stays within 0.073 UI at every crossing, the largest at ff_large_passives.

Some figures without a limit leave the block budgets of the datasheet. The CTLE peaks 1.08 dB at code 0 at
ss_small_passives and 1.09 dB at ff_hot_low_supply, and 12.2 dB at code 7 at ff_large_passives, against the budget
of 2 to 10 dB, because the CML loads follow rscale, so low R costs gain and swing and high R adds peaking. The
limiting amplifier swings 0.31 V a side at ss_small_passives.

The pump's common mode stays inside its compliance with the feedback's 3 sigma offset at every crossing: the
smallest headroom over the window points and densities is 39.8 mV at ss_cold, 8.8 mV at ff_hot_low_supply, 3.5 mV
at ss_small_passives and 20.5 mV at ff_large_passives.
