# Corner crossings

The sign-off corners move process, supply, temperature and the passives together: tt at 1.2 V and 27 C, ss at 1.08 V and -40 C with the resistor, capacitor and HBT corners at wcs, and ff at 1.32 V and 105 C with them at bcs. Each crossing takes one of these settings of ss or ff to the other end of the specification's range and keeps the rest. The shortest bench of every block runs once at each crossing, with no mismatch samples, on the merged extraction of the drawn haygm_ota and haygm_cmfb and the schematics of the other cells; ota_dc runs on the schematic, because it reads devices by name.

These figures come from the cells of commit 6edbcde.

You can repeat the runs with `make crossings` (CROSSINGS_JOBS=N sets the simulations at a time, 3 in this run), which runs every bench with `signoff sim` at the corners of crossings/haygm_crossings.toml and writes this file. A figure that a row of the specification judges has the row's limit beside it, and a value outside that limit is marked (miss). A figure printed more than once lists its values in the order the bench printed them.

## Crossings

| Crossing | Process | Supply (V) | Temperature (C) | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| ss_hot | ss | 1.08 | 105 | wcs | wcs | wcs |
| ff_cold | ff | 1.32 | -40 | bcs | bcs | bcs |
| ss_high_supply | ss | 1.32 | -40 | wcs | wcs | wcs |
| ff_low_supply | ff | 1.08 | 105 | bcs | bcs | bcs |
| ss_fast_passives | ss | 1.08 | -40 | bcs | bcs | wcs |
| ff_slow_passives | ff | 1.32 | 105 | wcs | wcs | bcs |

## Misses

| Crossing | Bench | Figure | Value | Row | Limit |
|---|---|---|---|---|---|
| ss_hot | headroom | sat_margin_mv | -3.956 | saturation | at least 0 mV |
| ff_low_supply | headroom | sat_margin_mv | -14.81 | saturation | at least 0 mV |

## Runs without figures

These runs printed no figure. The first line of each run's output that says why is given (its last line where none does).

| Crossing | Bench | Reason |
|---|---|---|
| ss_hot | tm | tm ss_hot temp=105.0: the command of bench tm exited with 1: tm bench failed: ngspice failed on test_mode.sp (exit 1); see build/crossings/ss_hot/tm/spec/tm/ss_hot_temp_105.0/test_mode.log; see build/crossings/ss_hot/tm/spec/tm/ss_hot_temp_105.0/command.log |
| ss_high_supply | cmfb | cmfb ss_high_supply temp=-40.0: the command of bench cmfb exited with 1: cmfb bench failed: ngspice failed on cmfb.sp (exit 1); see build/crossings/ss_high_supply/cmfb/spec/cmfb/ss_high_supply_temp_-40.0/cmfb.log; see build/crossings/ss_high_supply/cmfb/spec/cmfb/ss_high_supply_temp_-40.0/command.log |
| ss_high_supply | headroom | headroom ss_high_supply temp=-40.0: the command of bench headroom exited with 1: headroom bench failed: ngspice failed on headroom.sp (exit 1); see build/crossings/ss_high_supply/headroom/spec/headroom/ss_high_supply_temp_-40.0/headroom.log; see build/crossings/ss_high_supply/headroom/spec/headroom/ss_high_supply_temp_-40.0/command.log |
| ff_low_supply | tm | tm ff_low_supply temp=105.0: the command of bench tm exited with 1: tm bench failed: ngspice failed on test_mode.sp (exit 1); see build/crossings/ff_low_supply/tm/spec/tm/ff_low_supply_temp_105.0/test_mode.log; see build/crossings/ff_low_supply/tm/spec/tm/ff_low_supply_temp_105.0/command.log |
| ss_fast_passives | tm | tm ss_fast_passives temp=-40.0: the command of bench tm exited with 1: tm bench failed: ngspice failed on test_mode.sp (exit 1); see build/crossings/ss_fast_passives/tm/spec/tm/ss_fast_passives_temp_-40.0/test_mode.log; see build/crossings/ss_fast_passives/tm/spec/tm/ss_fast_passives_temp_-40.0/command.log |

## Figures

### ota_dc (haygm_ota)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| gm1_us |  |  | 574.3 | 881 | 800.2 | 618.1 | 800.2 | 618.1 |
| ioc_ua |  |  | -2.912 | -7.719 | 9.113 | -17.45 | 6.578 | -15.54 |
| g_us |  |  | 293 | 443.2 | 400.4 | 318.4 | 400.4 | 318.4 |
| g_ratio |  |  | 0.5102 | 0.503 | 0.5003 | 0.5151 | 0.5003 | 0.5151 |
| g_ripple_pct |  |  | 3.621 | 6.68 | 6.293 | 4.039 | 6.293 | 4.039 |
| g_ripple100_pct |  |  | 0.9143 | 1.714 | 1.514 | 1.025 | 1.514 | 1.025 |
| gds_outp_us |  |  | 13.86 | 8.468 | 8.144 | 13.8 | 13.18 | 6.946 |
| gds_outp_pct |  |  | 4.73 | 1.911 | 2.034 | 4.336 | 3.292 | 2.182 |
| c_outp_ff |  |  | 821 | 790.7 | 795.3 | 809.4 | 841.1 | 665.6 |
| gds_outn_us |  |  | 13.86 | 8.468 | 8.144 | 13.8 | 13.18 | 6.946 |
| gds_outn_pct |  |  | 4.73 | 1.911 | 2.034 | 4.336 | 3.292 | 2.182 |
| c_outn_ff |  |  | 821 | 790.7 | 795.3 | 809.4 | 841.1 | 665.6 |
| gds_diff_us |  |  | 9.896 | 4.75 | 4.438 | 9.997 | 9.23 | 4.2 |
| gds_diff_pct |  |  | 3.377 | 1.072 | 1.109 | 3.14 | 2.306 | 1.319 |
| c_inp_ff |  |  | 181.1 | 185.4 | 174.8 | 192.4 | 174.8 | 192.4 |
| c_inn_ff |  |  | 181.1 | 185.4 | 174.8 | 192.4 | 174.8 | 192.4 |

### bias_dac (haygm_bias and haygm_trim_dac)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| i_mid_ua |  |  | 11.09 | 9.247 | 6.74 | 15.33 | 8.057 | 12.26 |
| bias_supply_ua |  |  | 74.16 | 64.77 | 44.42 | 106.2 | 52.47 | 86.55 |
| i_vbp_ua |  |  | 44.23 | 39.47 | 25.91 | 64.9 | 30.56 | 53.37 |
| i_code0_ua |  |  | 3.024 | 2.522 | 1.838 | 4.182 | 2.198 | 3.344 |
| i_code31_ua |  |  | 18.64 | 15.55 | 11.34 | 25.78 | 13.55 | 20.62 |
| dac_law_err_pct |  |  | 0.02214 | 0.009405 | 0.009869 | 0.02218 | 0.01585 | 0.02546 |
| dac_step_min_na |  |  | 503.4 | 420.3 | 305.9 | 696 | 366.1 | 556.8 |
| dac_monotonic |  |  | 1 | 1 | 1 | 1 | 1 | 1 |

### comparator (haygm_comparator)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| vsupply |  |  | 1.08 | 1.32 | 1.32 | 1.08 | 1.08 | 1.32 |
| clk_fall_edge |  |  | 2.51e-08 | 2.505e-08 | 2.507e-08 | 2.507e-08 | 2.51e-08 | 2.506e-08 |
| out_fall |  |  | 2.594e-08 | 2.541e-08 | 2.557e-08 | 2.561e-08 | 2.597e-08 | 2.546e-08 |
| clk_rise_edge |  |  | 4.51e-08 | 4.505e-08 | 4.507e-08 | 4.507e-08 | 4.51e-08 | 4.506e-08 |
| out_rise |  |  | 4.599e-08 | 4.543e-08 | 4.559e-08 | 4.566e-08 | 4.602e-08 | 4.549e-08 |
| delay_fall_ns |  |  | 0.8365 | 0.3525 | 0.4953 | 0.544 | 0.869 | 0.4024 |
| delay_rise_ns |  |  | 0.8918 | 0.3773 | 0.5234 | 0.5854 | 0.9224 | 0.4305 |
| t_decide_ns |  |  | 0.8918 | 0.3773 | 0.5234 | 0.5854 | 0.9224 | 0.4305 |
| out_a |  |  | 1.08 | 1.32 | 1.32 | 1.08 | 1.08 | 1.32 |
| out_b |  |  | 3.138e-07 | 1.113e-07 | 8.63e-09 | 1.12e-05 | 5.375e-09 | 1.086e-05 |
| out_c |  |  | 1.08 | 1.32 | 1.32 | 1.08 | 1.08 | 1.32 |
| out_d |  |  | 3.138e-07 | 1.113e-07 | 8.63e-09 | 1.12e-05 | 5.375e-09 | 1.086e-05 |
| functional_ok |  |  | 1 | 1 | 1 | 1 | 1 | 1 |
| idle_current |  |  | -3.289e-08 | -2.466e-08 | -1.716e-08 | -1.108e-07 | -1.88e-08 | -1.276e-07 |
| out_idle |  |  | 3.141e-07 | 1.114e-07 | 8.659e-09 | 1.12e-05 | 5.434e-09 | 1.086e-05 |
| cmp_idle_ua |  |  | 0.03289 | 0.02466 | 0.01716 | 0.1108 | 0.0188 | 0.1276 |
| out_tm_low_v |  |  | 3.141e-07 | 1.114e-07 | 8.659e-09 | 1.12e-05 | 5.434e-09 | 1.086e-05 |
| t_up |  |  | 1.656e-06 | 1.655e-06 | 1.656e-06 | 1.656e-06 | 1.656e-06 | 1.656e-06 |
| t_down |  |  | 4.656e-06 | 4.655e-06 | 4.656e-06 | 4.656e-06 | 4.656e-06 | 4.656e-06 |
| vid_up |  |  | 0.0001231 | 0.0001098 | 0.0001139 | 0.0001147 | 0.0001253 | 0.0001109 |
| vid_down |  |  | -0.000122 | -0.0001092 | -0.0001133 | -0.0001137 | -0.0001243 | -0.0001103 |
| offset_mv |  |  | 0.00057 | 0.00027 | 0.00028 | 0.00048 | 0.00051 | 0.0003 |
| hysteresis_mv |  |  | 0.2451 | 0.219 | 0.2272 | 0.2284 | 0.2496 | 0.2212 |

### cmfb (haygm_cmfb in the filter)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| pm_deg | cmfb_phase_margin | at least 55 deg | 100.1, 82.14, 78.73, 79.73 | 81.72, 71.26, 65.71, 69.24 |  | 108.6, 88.5, 87.83, 86.35 | 88.08, 75.46, 68.82, 73.96 | 85.27, 72.6, 67.81, 70.09 |

### headroom (the filter's common modes and saturation margins)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| cm_err_mv | cm_error | -30 to 30 mV | 2.12, 1.664, -2.861, -2.175, -7.363, -5.415 | 6.697, 5.786, 7.817, 6.49, 7.996, 6.519 |  | 2.253, 1.805, -4.204, -3.365, -11.06, -8.678 | -0.9897, -0.8272, -4.018, -3.233, -5.6, -4.432 | 11.64, 9.466, 12.85, 10.08, 12.94, 9.899 |
| sat_margin_mv | saturation | at least 0 mV | -3.956 (miss) | 203.9 |  | -14.81 (miss) | 60.2 | 112.4 |

### ac (the whole filter)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| dc_gain_db |  |  | -0.5282, -0.5282 | -0.2998, -0.2998 | -0.2827, -0.2827 | -0.6868, -0.6868 | -0.3848, -0.3848 | -0.3153, -0.3153 |
| peak_db |  |  | -0.5281 | -0.1878 | -0.2446 | -0.6764 | -0.3338 | -0.281 |
| f3db |  |  | 7.791e+06 | 1.354e+07 | 8.311e+06 | 1.153e+07 | 1.059e+07 | 9.642e+06 |
| f3db_mhz | function_typ (tt only) | 9.3 to 10.7 MHz | 7.791 | 13.54 | 8.311 | 11.53 | 10.59 | 9.642 |
| peaking_db |  |  | 0.000119 | 0.112 | 0.03807 | 0.01035 | 0.05098 | 0.03427 |

### startup (bias start-up)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| out_cm_final |  |  | 0.8478, 0.8478, 0.8478 | 0.8565, 0.8565, 0.8565 | 0.8552, 0.8552, 0.8552 | 0.8466, 0.8466, 0.8466 | 0.8468, 0.8468, 0.8468 | 0.8601, 0.8601, 0.8601 |
| x_cm_final |  |  | 0.8471, 0.8471, 0.8471 | 0.8578, 0.8578, 0.8578 | 0.8564, 0.8564, 0.8564 | 0.8458, 0.8458, 0.8458 | 0.846, 0.846, 0.846 | 0.8628, 0.8628, 0.8628 |
| supply_final |  |  | 740, 740, 740 | 660.9, 660.9, 660.9 | 435.8, 435.8, 435.8 | 1083, 1083, 1083 | 511.8, 511.8, 511.8 | 893.1, 893.1, 893.1 |
| vbn_final |  |  | 0.3162, 0.3162, 0.3162 | 0.2946, 0.2946, 0.2946 | 0.3667, 0.3667, 0.3667 | 0.2543, 0.2543, 0.2543 | 0.3743, 0.3743, 0.3743 | 0.2369, 0.2369, 0.2369 |
| settle_us | startup | at most 5 us | 2.652, 0, 2.63 | 2.288, 0, 2.291 | 3.333, 0, 3.346 | 2.123, 0, 2.088 | 3.083, 0, 3.076 | 2.292, 0, 2.254 |
| supply_release |  |  | 36.3 | 113.9 | 75.42 | 54.99 | 47.06 | 81.13 |

### tm (negative-gm pair, test switch, comparator and counter in test mode)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| count |  |  |  | 244 | 156 |  |  | 180 |
| f_osc_mhz |  |  |  | 12.21 | 7.791 |  |  | 9.018 |
| implied_f3db_mhz |  |  |  | 13.16 | 8.416 |  |  | 9.711 |
| ac_f3db_mhz |  |  |  | 13.55 | 8.317 |  |  | 9.648 |
| f3db_over_fosc |  |  |  | 1.109 | 1.067 |  |  | 1.07 |
| x_amp_mvpp |  |  |  | 258.9 | 264.3 |  |  | 259.8 |
| y_amp_mvpp |  |  |  | 207.6 | 205.2 |  |  | 202.1 |
| match_err_pct | test_mode | -3 to 3 % |  | -2.857 | 1.187 |  |  | 0.651 |
