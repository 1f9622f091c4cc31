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

Run at commit f906f16, at most 8 ngspice runs of this run at once. It took 109.5 CPU minutes in all (the benches' own and their ngspice runs') and 30.1 minutes of wall time.

The part of the run that ran demux_timing, divider, divider_reset, frontend_ac, frontend_tran, hogge_converter, hogge_latch, hogge_xor, loop_filter, pdcp, pump_cm, vco (commit 4052745) had no uncommitted change under circuits/.

The part of the run that ran pdcp, vco (commit f906f16) had no uncommitted change under circuits/.

| Crossing | Met | Missed | No limit | Not judged |
|---|---|---|---|---|
| ss_cold | 16 | 0 | 108 | 4 |
| ff_hot_low_supply | 16 | 0 | 108 | 4 |
| ss_small_passives | 15 | 1 | 108 | 4 |
| ff_large_passives | 16 | 0 | 108 | 4 |

Note on divider at ff_large_passives: rscale left at the locked corner's, because the deck never uses it.

Note on divider_reset at ff_large_passives: rscale left at the locked corner's, because the deck never uses it.

Note on divider at ss_small_passives: rscale left at the locked corner's, because the deck never uses it.

Note on divider_reset at ss_small_passives: rscale left at the locked corner's, because the deck never uses it.

Misses:

- ss_small_passives: pdcp.phase_error_ui, 0.4419 against at most 0.1 UI

| Bench | ss_cold | ff_hot_low_supply | ss_small_passives | ff_large_passives |
|---|---|---|---|---|
| pump_cm | 4.1 | 4.3 | 4.1 | 4.3 |
| pdcp | 13.1 | 13.1 | 12.8 | 13.6 |
| vco | 6.9 | 6.9 | 6.9 | 6.9 |
| demux_timing | 1.3 | 1.3 | 1.3 | 1.3 |
| frontend_tran | 0.1 | 0.2 | 0.1 | 0.2 |
| divider_reset | 0.8 | 0.7 | 0.8 | 0.8 |
| divider | 0.5 | 0.4 | 0.4 | 0.4 |
| loop_filter | 0.0 | 0.0 | 0.0 | 0.0 |
| frontend_ac | 0.0 | 0.0 | 0.0 | 0.0 |
| hogge_latch | 0.1 | 0.1 | 0.1 | 0.1 |
| hogge_xor | 0.0 | 0.0 | 0.0 | 0.0 |
| hogge_converter | 0.3 | 0.3 | 0.3 | 0.3 |

CPU minutes of each bench at each crossing, with its ngspice runs. A blank is a bench that prints no
CPU time of its own in a part of the run that was measured only as a whole.

## ss_cold

Slow and cold: ss process, 0.665 V, 0 C, rscale and cscale 1.2, wire 1.

| Bench | Figure | Value | Limit | Row | Status |
|---|---|---|---|---|---|
| pump_cm | cm_eighth_low_v | 0.3879 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_middle_v | 0.3879 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_high_v | 0.3878 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_low_v | 0.3868 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_middle_v | 0.3871 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_high_v | 0.3864 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_low_v | 0.3855 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_middle_v | 0.3861 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_high_v | 0.3849 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_low_v | 0.3839 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_middle_v | 0.3848 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_high_v | 0.3828 | none in the configuration or specification | none | no limit |
| pump_cm | difference_low_v | -0.0934 | none in the configuration or specification | none | no limit |
| pump_cm | difference_middle_v | 0.0202 | none in the configuration or specification | none | no limit |
| pump_cm | difference_high_v | 0.1197 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_low_v | 0.2644 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_high_v | 0.4564 | none in the configuration or specification | none | no limit |
| pump_cm | cm_closed_v | 0.385 | none in the configuration or specification | none | no limit |
| pump_cm | cm_spread_mv | 5.119 | at most 20 mV | pump_cm_spread | met |
| pump_cm | cm_error_mv | 2.88 | at most 15 mV | pump_cm_error | met |
| pump_cm | closed_error_mv | 0.146 | at most 2 mV | pump_cm_closed | met |
| pump_cm | headroom_min_mv | 8.809 | at least 0 mV | pump_cm_headroom | met |
| pump_cm | settle_us | 0 | at most 0.05 us | pump_cm_settle | met |
| pump_cm | drift_mv_per_us | 0.8403 | at most 2 mV/us | pump_cm_drift | met |
| pdcp | phase_error_ui | 0.0178 | at most 0.1 UI | phase_error | met |
| pdcp | phase_error_middle_ui | 0.0121 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_ends_ui | 0.0178 | none in the configuration or specification | none | no limit |
| pdcp | icp_code | 5 | none in the configuration or specification | none | no limit |
| pdcp | band | 14 | none in the configuration or specification | none | no limit |
| pdcp | kvco_ghz_per_v | 2.189 | none in the configuration or specification | none | no limit |
| pdcp | common_mode_v | 0.3862 | none in the configuration or specification | none | no limit |
| pdcp | common_spread_mv | 37.73 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_3sigma_ui | none | at most 0.1 UI | phase_error_3sigma | not judged: a 3 sigma figure needs three seeds or more |
| vco | f_low_ghz | 3.288 | at most 3.6 GHz | vco_low | met |
| vco | f_high_ghz | 5.038 | at least 4.4 GHz | vco_high | met |
| vco | hole_mhz | 0 | at most 0 MHz | vco_hole | met |
| vco | band_step_max_pct | 1.256 | none in the configuration or specification | none | no limit |
| vco | band_step_min_pct | 0.7751 | none in the configuration or specification | none | no limit |
| vco | tuning_min_pct | 10.31 | none in the configuration or specification | none | no limit |
| vco | drift_margin_temperature_pct | none | at least 0 % | drift_temperature | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_supply_pct | none | at least 0 % | drift_supply | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_pct | none | at least 0 % | drift_box | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| demux_timing | l4_first_setup_ps | 75.29 | none in the configuration or specification | none | no limit |
| demux_timing | l4_first_hold_ps | 170.2 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_setup_ps | 199.1 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_hold_ps | 43.78 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_setup_ps | 201 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_hold_ps | 284.6 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_setup_ps | 200.7 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_hold_ps | 284.6 | none in the configuration or specification | none | no limit |
| demux_timing | word_setup_ps | 336.7 | none in the configuration or specification | none | no limit |
| demux_timing | word_hold_ps | 626.4 | none in the configuration or specification | none | no limit |
| demux_timing | word_centre_error_ps | -144.8 | none in the configuration or specification | none | no limit |
| demux_timing | c2c_delay_ps | 29.95 | none in the configuration or specification | none | no limit |
| demux_timing | divider_delay_ps | 55 | none in the configuration or specification | none | no limit |
| demux_timing | bit_errors | 0 | none in the configuration or specification | none | no limit |
| demux_timing | bits_checked | 40 | none in the configuration or specification | none | no limit |
| demux_timing | chain_current_ma | 0.06514 | none in the configuration or specification | none | no limit |
| demux_timing | demux_current_ma | 0.06669 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_p_v | 0.4266 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_n_v | 0.4262 | none in the configuration or specification | none | no limit |
| frontend_tran | la_high_v | 0.6667 | none in the configuration or specification | none | no limit |
| frontend_tran | la_low_v | 0.24 | none in the configuration or specification | none | no limit |
| frontend_tran | ctle_ma | 1.894 | none in the configuration or specification | none | no limit |
| frontend_tran | la_ma | 2.835 | none in the configuration or specification | none | no limit |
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
| loop_filter | vctrl_at_zero_v | 0.3311 | none in the configuration or specification | none | no limit |
| loop_filter | gain_middle | 0.9184 | none in the configuration or specification | none | no limit |
| loop_filter | gain_min_window | 0.8476 | none in the configuration or specification | none | no limit |
| loop_filter | gain_max_window | 1.034 | none in the configuration or specification | none | no limit |
| loop_filter | held_1_v | 0.2654 | none in the configuration or specification | none | no limit |
| loop_filter | held_2_v | 0.3312 | none in the configuration or specification | none | no limit |
| loop_filter | held_3_v | 0.3983 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code0 | 3.126 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code7 | 11.42 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_dc_db | 1.987 | none in the configuration or specification | none | no limit |
| frontend_ac | la_db | 15.26 | none in the configuration or specification | none | no limit |
| frontend_ac | la_bw_ghz | 22.97 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_ma | 1.912 | none in the configuration or specification | none | no limit |
| frontend_ac | la_ma | 2.82 | none in the configuration or specification | none | no limit |
| frontend_ac | pad_cm | 0.5 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_cm | 0.4643 | none in the configuration or specification | none | no limit |
| frontend_ac | middle_cm | 0.4522 | none in the configuration or specification | none | no limit |
| frontend_ac | la_cm | 0.4547 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_ps | 5.725 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_ps | 6.336 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_spread_ps | 0.006 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_spread_ps | 0.0024 | none in the configuration or specification | none | no limit |
| hogge_latch | latch_skew_ps | 0.6115 | none in the configuration or specification | none | no limit |
| hogge_latch | swing_v | 0.4151 | none in the configuration or specification | none | no limit |
| hogge_latch | supply_ma | 0.6824 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_fall_ps | 3.845 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_rise_ps | 3.846 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_fall_ps | 3.848 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_rise_ps | 3.845 | none in the configuration or specification | none | no limit |
| hogge_xor | xor_skew_ps | -0.0005 | none in the configuration or specification | none | no limit |
| hogge_xor | input_skew_ps | -0.0005 | none in the configuration or specification | none | no limit |
| hogge_xor | swing_v | 0.3921 | none in the configuration or specification | none | no limit |
| hogge_xor | supply_ma | 0.6527 | none in the configuration or specification | none | no limit |
| hogge_converter | distortion_ps | 1.033 | none in the configuration or specification | none | no limit |
| hogge_converter | duty_error_pct | 0.2065 | none in the configuration or specification | none | no limit |
| hogge_converter | delay_ps | 16.84 | none in the configuration or specification | none | no limit |
| hogge_converter | out_low_v | -0.0221 | none in the configuration or specification | none | no limit |
| hogge_converter | out_high_v | 0.6873 | none in the configuration or specification | none | no limit |
| hogge_converter | supply_ma | 0.0685 | none in the configuration or specification | none | no limit |

## ff_hot_low_supply

Fast and hot at low supply: ff process, 0.665 V, 100 C, rscale and cscale 0.8, wire 1.

| Bench | Figure | Value | Limit | Row | Status |
|---|---|---|---|---|---|
| pump_cm | cm_eighth_low_v | 0.3917 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_middle_v | 0.3912 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_high_v | 0.3923 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_low_v | 0.3891 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_middle_v | 0.389 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_high_v | 0.3892 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_low_v | 0.3866 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_middle_v | 0.3868 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_high_v | 0.3862 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_low_v | 0.3835 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_middle_v | 0.3841 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_high_v | 0.3827 | none in the configuration or specification | none | no limit |
| pump_cm | difference_low_v | -0.0857 | none in the configuration or specification | none | no limit |
| pump_cm | difference_middle_v | 0.0175 | none in the configuration or specification | none | no limit |
| pump_cm | difference_high_v | 0.1195 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_low_v | 0.2979 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_high_v | 0.4539 | none in the configuration or specification | none | no limit |
| pump_cm | cm_closed_v | 0.3848 | none in the configuration or specification | none | no limit |
| pump_cm | cm_spread_mv | 9.568 | at most 20 mV | pump_cm_spread | met |
| pump_cm | cm_error_mv | 6.568 | at most 15 mV | pump_cm_error | met |
| pump_cm | closed_error_mv | 0.7193 | at most 2 mV | pump_cm_closed | met |
| pump_cm | headroom_min_mv | 1.941 | at least 0 mV | pump_cm_headroom | met |
| pump_cm | settle_us | 0 | at most 0.05 us | pump_cm_settle | met |
| pump_cm | drift_mv_per_us | 1.811 | at most 2 mV/us | pump_cm_drift | met |
| pdcp | phase_error_ui | 0.0289 | at most 0.1 UI | phase_error | met |
| pdcp | phase_error_middle_ui | 0.012 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_ends_ui | 0.0289 | none in the configuration or specification | none | no limit |
| pdcp | icp_code | 3 | none in the configuration or specification | none | no limit |
| pdcp | band | 7 | none in the configuration or specification | none | no limit |
| pdcp | kvco_ghz_per_v | 2.579 | none in the configuration or specification | none | no limit |
| pdcp | common_mode_v | 0.3869 | none in the configuration or specification | none | no limit |
| pdcp | common_spread_mv | 37.73 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_3sigma_ui | none | at most 0.1 UI | phase_error_3sigma | not judged: a 3 sigma figure needs three seeds or more |
| vco | f_low_ghz | 3.406 | at most 3.6 GHz | vco_low | met |
| vco | f_high_ghz | 5.801 | at least 4.4 GHz | vco_high | met |
| vco | hole_mhz | 0 | at most 0 MHz | vco_hole | met |
| vco | band_step_max_pct | 1.629 | none in the configuration or specification | none | no limit |
| vco | band_step_min_pct | 0.9594 | none in the configuration or specification | none | no limit |
| vco | tuning_min_pct | 13.22 | none in the configuration or specification | none | no limit |
| vco | drift_margin_temperature_pct | none | at least 0 % | drift_temperature | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_supply_pct | none | at least 0 % | drift_supply | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_pct | none | at least 0 % | drift_box | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| demux_timing | l4_first_setup_ps | 63.56 | none in the configuration or specification | none | no limit |
| demux_timing | l4_first_hold_ps | 183.7 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_setup_ps | 188.6 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_hold_ps | 58.36 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_setup_ps | 224.5 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_hold_ps | 265.7 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_setup_ps | 224.3 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_hold_ps | 265.8 | none in the configuration or specification | none | no limit |
| demux_timing | word_setup_ps | 424.9 | none in the configuration or specification | none | no limit |
| demux_timing | word_hold_ps | 558.6 | none in the configuration or specification | none | no limit |
| demux_timing | word_centre_error_ps | -66.86 | none in the configuration or specification | none | no limit |
| demux_timing | c2c_delay_ps | 17.66 | none in the configuration or specification | none | no limit |
| demux_timing | divider_delay_ps | 33.7 | none in the configuration or specification | none | no limit |
| demux_timing | bit_errors | 0 | none in the configuration or specification | none | no limit |
| demux_timing | bits_checked | 40 | none in the configuration or specification | none | no limit |
| demux_timing | chain_current_ma | 0.05856 | none in the configuration or specification | none | no limit |
| demux_timing | demux_current_ma | 0.05227 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_p_v | 0.2971 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_n_v | 0.2962 | none in the configuration or specification | none | no limit |
| frontend_tran | la_high_v | 0.6567 | none in the configuration or specification | none | no limit |
| frontend_tran | la_low_v | 0.3596 | none in the configuration or specification | none | no limit |
| frontend_tran | ctle_ma | 2.025 | none in the configuration or specification | none | no limit |
| frontend_tran | la_ma | 3.128 | none in the configuration or specification | none | no limit |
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
| loop_filter | vctrl_at_zero_v | 0.3329 | none in the configuration or specification | none | no limit |
| loop_filter | gain_middle | 0.9759 | none in the configuration or specification | none | no limit |
| loop_filter | gain_min_window | 0.9634 | none in the configuration or specification | none | no limit |
| loop_filter | gain_max_window | 0.9825 | none in the configuration or specification | none | no limit |
| loop_filter | held_1_v | 0.2616 | none in the configuration or specification | none | no limit |
| loop_filter | held_2_v | 0.3329 | none in the configuration or specification | none | no limit |
| loop_filter | held_3_v | 0.3991 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code0 | 1.069 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code7 | 7.547 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_dc_db | 0.3605 | none in the configuration or specification | none | no limit |
| frontend_ac | la_db | 9.855 | none in the configuration or specification | none | no limit |
| frontend_ac | la_bw_ghz | 37.49 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_ma | 2.023 | none in the configuration or specification | none | no limit |
| frontend_ac | la_ma | 3.122 | none in the configuration or specification | none | no limit |
| frontend_ac | pad_cm | 0.5 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_cm | 0.5234 | none in the configuration or specification | none | no limit |
| frontend_ac | middle_cm | 0.5084 | none in the configuration or specification | none | no limit |
| frontend_ac | la_cm | 0.5095 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_ps | 4.538 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_ps | 4.703 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_spread_ps | 0.0003 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_spread_ps | 0.0008 | none in the configuration or specification | none | no limit |
| hogge_latch | latch_skew_ps | 0.1657 | none in the configuration or specification | none | no limit |
| hogge_latch | swing_v | 0.3208 | none in the configuration or specification | none | no limit |
| hogge_latch | supply_ma | 0.8048 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_fall_ps | 2.577 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_rise_ps | 2.577 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_fall_ps | 2.577 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_rise_ps | 2.577 | none in the configuration or specification | none | no limit |
| hogge_xor | xor_skew_ps | 0 | none in the configuration or specification | none | no limit |
| hogge_xor | input_skew_ps | 0 | none in the configuration or specification | none | no limit |
| hogge_xor | swing_v | 0.2896 | none in the configuration or specification | none | no limit |
| hogge_xor | supply_ma | 0.8018 | none in the configuration or specification | none | no limit |
| hogge_converter | distortion_ps | 2.891 | none in the configuration or specification | none | no limit |
| hogge_converter | duty_error_pct | 0.5783 | none in the configuration or specification | none | no limit |
| hogge_converter | delay_ps | 14.69 | none in the configuration or specification | none | no limit |
| hogge_converter | out_low_v | -0.0174 | none in the configuration or specification | none | no limit |
| hogge_converter | out_high_v | 0.6819 | none in the configuration or specification | none | no limit |
| hogge_converter | supply_ma | 0.1072 | none in the configuration or specification | none | no limit |

## ss_small_passives

Slow transistors, low R and C: ss process, 0.665 V, 100 C, rscale and cscale 0.8, wire 1.

| Bench | Figure | Value | Limit | Row | Status |
|---|---|---|---|---|---|
| pump_cm | cm_eighth_low_v | 0.3914 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_middle_v | 0.3911 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_high_v | 0.3918 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_low_v | 0.389 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_middle_v | 0.389 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_high_v | 0.3889 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_low_v | 0.3866 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_middle_v | 0.3868 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_high_v | 0.3861 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_low_v | 0.3837 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_middle_v | 0.3842 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_high_v | 0.3828 | none in the configuration or specification | none | no limit |
| pump_cm | difference_low_v | -0.084 | none in the configuration or specification | none | no limit |
| pump_cm | difference_middle_v | 0.019 | none in the configuration or specification | none | no limit |
| pump_cm | difference_high_v | 0.1208 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_low_v | 0.2949 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_high_v | 0.4525 | none in the configuration or specification | none | no limit |
| pump_cm | cm_closed_v | 0.3848 | none in the configuration or specification | none | no limit |
| pump_cm | cm_spread_mv | 8.98 | at most 20 mV | pump_cm_spread | met |
| pump_cm | cm_error_mv | 6.103 | at most 15 mV | pump_cm_error | met |
| pump_cm | closed_error_mv | 0.5599 | at most 2 mV | pump_cm_closed | met |
| pump_cm | headroom_min_mv | 0.2459 | at least 0 mV | pump_cm_headroom | met |
| pump_cm | settle_us | 0 | at most 0.05 us | pump_cm_settle | met |
| pump_cm | drift_mv_per_us | 1.242 | at most 2 mV/us | pump_cm_drift | met |
| pdcp | phase_error_ui | 0.4419 | at most 0.1 UI | phase_error | missed |
| pdcp | phase_error_middle_ui | 0.4223 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_ends_ui | 0.4419 | none in the configuration or specification | none | no limit |
| pdcp | icp_code | 4 | none in the configuration or specification | none | no limit |
| pdcp | band | 12 | none in the configuration or specification | none | no limit |
| pdcp | kvco_ghz_per_v | 2.25 | none in the configuration or specification | none | no limit |
| pdcp | common_mode_v | 0.3888 | none in the configuration or specification | none | no limit |
| pdcp | common_spread_mv | 37.73 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_3sigma_ui | none | at most 0.1 UI | phase_error_3sigma | not judged: a 3 sigma figure needs three seeds or more |
| vco | f_low_ghz | 3.361 | at most 3.6 GHz | vco_low | met |
| vco | f_high_ghz | 5.156 | at least 4.4 GHz | vco_high | met |
| vco | hole_mhz | 0 | at most 0 MHz | vco_hole | met |
| vco | band_step_max_pct | 1.238 | none in the configuration or specification | none | no limit |
| vco | band_step_min_pct | 0.8123 | none in the configuration or specification | none | no limit |
| vco | tuning_min_pct | 10.86 | none in the configuration or specification | none | no limit |
| vco | drift_margin_temperature_pct | none | at least 0 % | drift_temperature | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_supply_pct | none | at least 0 % | drift_supply | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_pct | none | at least 0 % | drift_box | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| demux_timing | l4_first_setup_ps | 72.25 | none in the configuration or specification | none | no limit |
| demux_timing | l4_first_hold_ps | 173.1 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_setup_ps | 197 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_hold_ps | 46.05 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_setup_ps | 210.7 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_hold_ps | 275.7 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_setup_ps | 210.3 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_hold_ps | 275.7 | none in the configuration or specification | none | no limit |
| demux_timing | word_setup_ps | 375 | none in the configuration or specification | none | no limit |
| demux_timing | word_hold_ps | 592.4 | none in the configuration or specification | none | no limit |
| demux_timing | word_centre_error_ps | -108.7 | none in the configuration or specification | none | no limit |
| demux_timing | c2c_delay_ps | 25.01 | none in the configuration or specification | none | no limit |
| demux_timing | divider_delay_ps | 47.79 | none in the configuration or specification | none | no limit |
| demux_timing | bit_errors | 0 | none in the configuration or specification | none | no limit |
| demux_timing | bits_checked | 40 | none in the configuration or specification | none | no limit |
| demux_timing | chain_current_ma | 0.05211 | none in the configuration or specification | none | no limit |
| demux_timing | demux_current_ma | 0.04905 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_p_v | 0.2734 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_n_v | 0.2725 | none in the configuration or specification | none | no limit |
| frontend_tran | la_high_v | 0.6498 | none in the configuration or specification | none | no limit |
| frontend_tran | la_low_v | 0.3764 | none in the configuration or specification | none | no limit |
| frontend_tran | ctle_ma | 1.954 | none in the configuration or specification | none | no limit |
| frontend_tran | la_ma | 3.012 | none in the configuration or specification | none | no limit |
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
| loop_filter | vctrl_at_zero_v | 0.3315 | none in the configuration or specification | none | no limit |
| loop_filter | gain_middle | 0.9701 | none in the configuration or specification | none | no limit |
| loop_filter | gain_min_window | 0.9629 | none in the configuration or specification | none | no limit |
| loop_filter | gain_max_window | 0.9919 | none in the configuration or specification | none | no limit |
| loop_filter | held_1_v | 0.2655 | none in the configuration or specification | none | no limit |
| loop_filter | held_2_v | 0.3315 | none in the configuration or specification | none | no limit |
| loop_filter | held_3_v | 0.3928 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code0 | 1.064 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code7 | 7.094 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_dc_db | -0.5411 | none in the configuration or specification | none | no limit |
| frontend_ac | la_db | 5.997 | none in the configuration or specification | none | no limit |
| frontend_ac | la_bw_ghz | 42.89 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_ma | 1.951 | none in the configuration or specification | none | no limit |
| frontend_ac | la_ma | 3.002 | none in the configuration or specification | none | no limit |
| frontend_ac | pad_cm | 0.5 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_cm | 0.5284 | none in the configuration or specification | none | no limit |
| frontend_ac | middle_cm | 0.5143 | none in the configuration or specification | none | no limit |
| frontend_ac | la_cm | 0.5155 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_ps | 4.195 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_ps | 2.205 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_spread_ps | 0 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_spread_ps | 0.0009 | none in the configuration or specification | none | no limit |
| hogge_latch | latch_skew_ps | -1.99 | none in the configuration or specification | none | no limit |
| hogge_latch | swing_v | 0.2888 | none in the configuration or specification | none | no limit |
| hogge_latch | supply_ma | 0.7196 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_fall_ps | 2.616 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_rise_ps | 2.616 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_fall_ps | 2.616 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_rise_ps | 2.616 | none in the configuration or specification | none | no limit |
| hogge_xor | xor_skew_ps | 0 | none in the configuration or specification | none | no limit |
| hogge_xor | input_skew_ps | 0 | none in the configuration or specification | none | no limit |
| hogge_xor | swing_v | 0.2269 | none in the configuration or specification | none | no limit |
| hogge_xor | supply_ma | 0.7256 | none in the configuration or specification | none | no limit |
| hogge_converter | distortion_ps | -1.04 | none in the configuration or specification | none | no limit |
| hogge_converter | duty_error_pct | -0.2079 | none in the configuration or specification | none | no limit |
| hogge_converter | delay_ps | 19.72 | none in the configuration or specification | none | no limit |
| hogge_converter | out_low_v | -0.014 | none in the configuration or specification | none | no limit |
| hogge_converter | out_high_v | 0.6803 | none in the configuration or specification | none | no limit |
| hogge_converter | supply_ma | 0.0981 | none in the configuration or specification | none | no limit |

## ff_large_passives

Fast transistors, high R and C: ff process, 0.735 V, 0 C, rscale and cscale 1.2, wire 1.

| Bench | Figure | Value | Limit | Row | Status |
|---|---|---|---|---|---|
| pump_cm | cm_eighth_low_v | 0.4292 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_middle_v | 0.4287 | none in the configuration or specification | none | no limit |
| pump_cm | cm_eighth_high_v | 0.429 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_low_v | 0.4274 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_middle_v | 0.4278 | none in the configuration or specification | none | no limit |
| pump_cm | cm_quarter_high_v | 0.4278 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_low_v | 0.4253 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_middle_v | 0.4267 | none in the configuration or specification | none | no limit |
| pump_cm | cm_half_high_v | 0.4263 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_low_v | 0.4227 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_middle_v | 0.4252 | none in the configuration or specification | none | no limit |
| pump_cm | cm_full_high_v | 0.4245 | none in the configuration or specification | none | no limit |
| pump_cm | difference_low_v | -0.1276 | none in the configuration or specification | none | no limit |
| pump_cm | difference_middle_v | -0.0181 | none in the configuration or specification | none | no limit |
| pump_cm | difference_high_v | 0.0839 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_low_v | 0.3345 | none in the configuration or specification | none | no limit |
| pump_cm | compliance_high_v | 0.494 | none in the configuration or specification | none | no limit |
| pump_cm | cm_closed_v | 0.4255 | none in the configuration or specification | none | no limit |
| pump_cm | cm_spread_mv | 6.558 | at most 20 mV | pump_cm_spread | met |
| pump_cm | cm_error_mv | 3.609 | at most 15 mV | pump_cm_error | met |
| pump_cm | closed_error_mv | 0.2769 | at most 2 mV | pump_cm_closed | met |
| pump_cm | headroom_min_mv | 0.9938 | at least 0 mV | pump_cm_headroom | met |
| pump_cm | settle_us | 0 | at most 0.05 us | pump_cm_settle | met |
| pump_cm | drift_mv_per_us | 0.5669 | at most 2 mV/us | pump_cm_drift | met |
| pdcp | phase_error_ui | 0.0306 | at most 0.1 UI | phase_error | met |
| pdcp | phase_error_middle_ui | 0.0159 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_ends_ui | 0.0306 | none in the configuration or specification | none | no limit |
| pdcp | icp_code | 1 | none in the configuration or specification | none | no limit |
| pdcp | band | 11 | none in the configuration or specification | none | no limit |
| pdcp | kvco_ghz_per_v | 3.161 | none in the configuration or specification | none | no limit |
| pdcp | common_mode_v | 0.4267 | none in the configuration or specification | none | no limit |
| pdcp | common_spread_mv | 37.73 | none in the configuration or specification | none | no limit |
| pdcp | phase_error_3sigma_ui | none | at most 0.1 UI | phase_error_3sigma | not judged: a 3 sigma figure needs three seeds or more |
| vco | f_low_ghz | 3.27 | at most 3.6 GHz | vco_low | met |
| vco | f_high_ghz | 5.752 | at least 4.4 GHz | vco_high | met |
| vco | hole_mhz | 0 | at most 0 MHz | vco_hole | met |
| vco | band_step_max_pct | 1.684 | none in the configuration or specification | none | no limit |
| vco | band_step_min_pct | 0.9743 | none in the configuration or specification | none | no limit |
| vco | tuning_min_pct | 15.62 | none in the configuration or specification | none | no limit |
| vco | drift_margin_temperature_pct | none | at least 0 % | drift_temperature | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_supply_pct | none | at least 0 % | drift_supply | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| vco | drift_margin_pct | none | at least 0 % | drift_box | not judged: the vco bench's drift box runs the process at both ends of supply and temperature, and here the bands alone are run |
| demux_timing | l4_first_setup_ps | 63.14 | none in the configuration or specification | none | no limit |
| demux_timing | l4_first_hold_ps | 184.6 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_setup_ps | 188.1 | none in the configuration or specification | none | no limit |
| demux_timing | l3_first_hold_ps | 58.99 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_setup_ps | 223 | none in the configuration or specification | none | no limit |
| demux_timing | l4_second_hold_ps | 267.8 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_setup_ps | 222.7 | none in the configuration or specification | none | no limit |
| demux_timing | l3_second_hold_ps | 267.9 | none in the configuration or specification | none | no limit |
| demux_timing | word_setup_ps | 412.4 | none in the configuration or specification | none | no limit |
| demux_timing | word_hold_ps | 572.3 | none in the configuration or specification | none | no limit |
| demux_timing | word_centre_error_ps | -79.95 | none in the configuration or specification | none | no limit |
| demux_timing | c2c_delay_ps | 18.81 | none in the configuration or specification | none | no limit |
| demux_timing | divider_delay_ps | 34.97 | none in the configuration or specification | none | no limit |
| demux_timing | bit_errors | 0 | none in the configuration or specification | none | no limit |
| demux_timing | bits_checked | 40 | none in the configuration or specification | none | no limit |
| demux_timing | chain_current_ma | 0.07995 | none in the configuration or specification | none | no limit |
| demux_timing | demux_current_ma | 0.07831 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_p_v | 0.4606 | none in the configuration or specification | none | no limit |
| frontend_tran | la_swing_n_v | 0.4599 | none in the configuration or specification | none | no limit |
| frontend_tran | la_high_v | 0.7375 | none in the configuration or specification | none | no limit |
| frontend_tran | la_low_v | 0.2769 | none in the configuration or specification | none | no limit |
| frontend_tran | ctle_ma | 1.967 | none in the configuration or specification | none | no limit |
| frontend_tran | la_ma | 3.025 | none in the configuration or specification | none | no limit |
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
| loop_filter | vctrl_at_zero_v | 0.3675 | none in the configuration or specification | none | no limit |
| loop_filter | gain_middle | 0.9719 | none in the configuration or specification | none | no limit |
| loop_filter | gain_min_window | 0.8693 | none in the configuration or specification | none | no limit |
| loop_filter | gain_max_window | 0.9913 | none in the configuration or specification | none | no limit |
| loop_filter | held_1_v | 0.2852 | none in the configuration or specification | none | no limit |
| loop_filter | held_2_v | 0.3675 | none in the configuration or specification | none | no limit |
| loop_filter | held_3_v | 0.4465 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code0 | 3.279 | none in the configuration or specification | none | no limit |
| frontend_ac | peaking_db_code7 | 12.28 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_dc_db | 2.935 | none in the configuration or specification | none | no limit |
| frontend_ac | la_db | 19.56 | none in the configuration or specification | none | no limit |
| frontend_ac | la_bw_ghz | 19.3 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_ma | 1.97 | none in the configuration or specification | none | no limit |
| frontend_ac | la_ma | 3.05 | none in the configuration or specification | none | no limit |
| frontend_ac | pad_cm | 0.5 | none in the configuration or specification | none | no limit |
| frontend_ac | ctle_cm | 0.5281 | none in the configuration or specification | none | no limit |
| frontend_ac | middle_cm | 0.5049 | none in the configuration or specification | none | no limit |
| frontend_ac | la_cm | 0.5076 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_ps | 5.356 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_ps | 6.146 | none in the configuration or specification | none | no limit |
| hogge_latch | d_to_q_spread_ps | 0.0109 | none in the configuration or specification | none | no limit |
| hogge_latch | ck_to_q_spread_ps | 0.0206 | none in the configuration or specification | none | no limit |
| hogge_latch | latch_skew_ps | 0.7909 | none in the configuration or specification | none | no limit |
| hogge_latch | swing_v | 0.4654 | none in the configuration or specification | none | no limit |
| hogge_latch | supply_ma | 0.8096 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_fall_ps | 3.705 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_a_rise_ps | 3.706 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_fall_ps | 3.708 | none in the configuration or specification | none | no limit |
| hogge_xor | delay_b_rise_ps | 3.704 | none in the configuration or specification | none | no limit |
| hogge_xor | xor_skew_ps | -0.0012 | none in the configuration or specification | none | no limit |
| hogge_xor | input_skew_ps | -0.0007 | none in the configuration or specification | none | no limit |
| hogge_xor | swing_v | 0.4642 | none in the configuration or specification | none | no limit |
| hogge_xor | supply_ma | 0.7781 | none in the configuration or specification | none | no limit |
| hogge_converter | distortion_ps | 2.605 | none in the configuration or specification | none | no limit |
| hogge_converter | duty_error_pct | 0.5211 | none in the configuration or specification | none | no limit |
| hogge_converter | delay_ps | 12.23 | none in the configuration or specification | none | no limit |
| hogge_converter | out_low_v | -0.0262 | none in the configuration or specification | none | no limit |
| hogge_converter | out_high_v | 0.7593 | none in the configuration or specification | none | no limit |
| hogge_converter | supply_ma | 0.097 | none in the configuration or specification | none | no limit |

## Causes of the misses

These notes come from the run above, on the schematic with transistors, and from hand runs of the clock bench
at one crossing (build/crossed/hand_ssp, benches/vco.py --clocks at the band that pdcp chose).

The only row missed is the static phase error at ss_small_passives (ss, 0.665 V, 100 C, rscale and cscale 0.8),
0.44 UI with two seeds at the window's middle and ends. Every CML stage there swings about 0.8 of its level at the
locked ss corner, because its loads follow rscale while the bias currents, mirrored from the fixed reference, do
not, and the slow devices at 100 C and 0.665 V steer less of their tail. The clock buffer gives the latches
0.252 V a side (0.371 V at the locked ss corner), the XOR 0.227 V and the limiting amplifier 0.27 V. With the
clock buffer's earlier loads (400 and 160 ohm) the latch clock swung only 0.177 V a side, the detector lost its
gain and pdcp found no phase that balanced the pump's charge (10.9 UI at commit 4052745). The larger loads
(560 and 185 ohm, doc/notes/clock_buffer_two_stage.md) restore the detector's gain but not its balance. A bias
whose current follows 1/R of the kit's resistors would hold every CML swing over rscale, and it is not built.

At the other three crossings the static phase error stays within 0.031 UI, at the window's middle and ends.

Some figures without a limit leave the block budgets of the datasheet. At ss_small_passives the limiting
amplifier's two stages give 6.0 dB (15.3 dB at ss_cold) and 0.27 V of swing, the XOR swings 0.227 V, and the CTLE
peaks 1.06 dB at code 0. At ff_hot_low_supply the CTLE peaks 1.07 dB at code 0, and at ff_large_passives 12.3 dB
at code 7, against the budget of 2 to 10 dB. The CML loads follow rscale, so low R costs gain and swing and high R
adds peaking. The L3 branch's first demultiplexer stage has 43.8 ps of hold at ss_cold and 46.1 ps at
ss_small_passives against the 60 ps budget (the pending demux_first_stage_margin item gives 40 ps at the locked
ss corner).

The pump's common mode stays inside its compliance at every crossing, with little to spare: the smallest headroom
over the window points and densities is 8.8 mV at ss_cold, 1.9 mV at ff_hot_low_supply, 0.25 mV at
ss_small_passives and 0.99 mV at ff_large_passives.
