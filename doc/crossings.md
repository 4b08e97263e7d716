# Corner crossings

The sign-off corners move process, supply, temperature and the passives together: tt at 1.2 V and 27 C, ss at 1.08 V and -40 C with the resistor, capacitor and HBT corners at wcs, and ff at 1.32 V and 105 C with them at bcs. Each crossing takes one of these settings of ss or ff to the other end of the specification's range and keeps the rest. The shortest bench of every block runs once at each crossing, on the schematic, with no mismatch samples.

These figures come from the cells of commit 1d9827c. The cells are being resized, so the figures are not final.

You can repeat the runs with `make crossings`, which runs every bench with `signoff sim` at the corners of crossings/haygm_crossings.toml, two simulations at a time, and writes this file. A figure that a row of the specification judges has the row's limit beside it, and a value outside that limit is marked (miss). A figure printed more than once lists its values in the order the bench printed them.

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
| ss_hot | headroom | cm_err_mv | -30.6 | cm_error | -30 to 30 mV |
| ss_hot | headroom | sat_margin_mv | -40.67 | saturation | at least 0 mV |
| ss_hot | tm | match_err_pct | 6.891 | test_mode | -3 to 3 % |
| ff_low_supply | headroom | cm_err_mv | -34.86 | cm_error | -30 to 30 mV |
| ff_low_supply | headroom | cm_err_mv | -30.13 | cm_error | -30 to 30 mV |
| ff_low_supply | headroom | sat_margin_mv | -36.21 | saturation | at least 0 mV |
| ff_low_supply | tm | match_err_pct | -100 | test_mode | -3 to 3 % |

## Figures

### ota_dc (haygm_ota)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| gm1_us |  |  | 669.4 | 1015 | 948 | 707.6 | 948 | 707.6 |
| ioc_ua |  |  | -0.6336 | -0.2493 | 9.625 | -8.306 | 3.177 | -2.504 |
| g_us |  |  | 305.9 | 456.5 | 423.2 | 324.8 | 423.2 | 324.8 |
| g_ratio |  |  | 0.457 | 0.4497 | 0.4465 | 0.459 | 0.4465 | 0.459 |
| g_ripple_pct |  |  | 1.886 | 1.239 | 0.2211 | 2.416 | 0.2211 | 2.416 |
| gds_outp_us |  |  | 40.62 | 19.45 | 17.9 | 40.07 | 31.8 | 16.32 |
| gds_outp_pct |  |  | 13.28 | 4.26 | 4.228 | 12.33 | 7.513 | 5.024 |
| c_outp_ff |  |  | 757.1 | 414.7 | 397.5 | 739.2 | 461.3 | 399.2 |
| gds_outn_us |  |  | 40.62 | 19.45 | 17.9 | 40.07 | 31.8 | 16.32 |
| gds_outn_pct |  |  | 13.28 | 4.26 | 4.228 | 12.33 | 7.513 | 5.024 |
| c_outn_ff |  |  | 757.1 | 414.7 | 397.5 | 739.2 | 461.3 | 399.2 |
| c_inp_ff |  |  | 20.2 | 21.4 | 20.18 | 21.44 | 20.18 | 21.44 |
| c_inn_ff |  |  | 20.2 | 21.4 | 20.18 | 21.44 | 20.18 | 21.44 |

### bias_dac (haygm_bias and haygm_trim_dac)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| i_mid_ua |  |  | 10.18 | 10.22 | 7.148 | 14.56 | 8.17 | 12.2 |
| bias_supply_ua |  |  | 35.73 | 36.61 | 25.3 | 51.51 | 28.66 | 43.47 |
| i_vbp_ua |  |  | 9.76 | 10.21 | 6.758 | 14.4 | 7.65 | 12.26 |
| i_code0_ua |  |  | 4.362 | 4.38 | 3.064 | 6.243 | 3.502 | 5.23 |
| i_code31_ua |  |  | 15.62 | 15.69 | 10.98 | 22.34 | 12.54 | 18.73 |
| dac_law_err_pct |  |  | 0.03331 | 0.01397 | 0.01121 | 0.09953 | 0.02313 | 0.03844 |
| dac_step_min_na |  |  | 362.9 | 364.3 | 255 | 517.7 | 291.4 | 435 |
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

### cmfb (haygm_cmfb in the filter)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| x_dc_db |  |  | 9.815, 12.51 | 19.91, 25.16 | 19.89, 25.93 | 7.222, 9.044 | 14.82, 18.14 | 18.36, 23.42 |
| y_dc_db |  |  | 12.37, 12.31 | 26.21, 26.27 | 27.16, 27.26 | 8.821, 8.749 | 18.67, 18.71 | 24.33, 24.4 |
| x_unity |  |  | 2.031e+07, 2.324e+07 | 5.516e+07, 5.357e+07 | 4.532e+07, 4.434e+07 | 1.02e+07, 1.596e+07 | 3.964e+07, 3.983e+07 | 4.285e+07, 4.141e+07 |
| y_unity |  |  | 3.046e+07, 3.138e+07 | 6.478e+07, 6.814e+07 | 5.254e+07, 5.481e+07 | 2.789e+07, 2.866e+07 | 4.806e+07, 4.968e+07 | 4.996e+07, 5.254e+07 |
| x_phase |  |  | -59.1, -71.49 | -101.3, -106.4 | -101.7, -107.2 | -33.98, -47.81 | -86.82, -94.53 | -98.05, -102.9 |
| y_phase |  |  | -81.49, -81.21 | -109.8, -109.8 | -109.4, -109.2 | -64.73, -63.99 | -99, -98.38 | -106.5, -106.4 |
| pm_deg | cmfb_phase_margin | at least 55 deg | 120.9, 98.51, 108.5, 98.79 | 78.67, 70.19, 73.64, 70.24 | 78.27, 70.62, 72.77, 70.84 | 146, 115.3, 132.2, 116 | 93.18, 81, 85.47, 81.62 | 81.95, 73.52, 77.05, 73.64 |

### headroom (the filter's common modes and saturation margins)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| cm_err_mv | cm_error | -30 to 30 mV | -10.37, -9.703, -20.74, -19.2, -30.6 (miss), -25.25 | 5.065, 4.818, 3.656, 3.465, 2.521, 2.381 | 1.719, 1.624, 0.3287, 0.3097, -0.6801, -0.6383 | -8.42, -7.97, -22.22, -20.85, -34.86 (miss), -30.13 (miss) | -11.58, -10.89, -16.34, -15.34, -19.7, -18.42 | 9.901, 9.333, 7.628, 7.155, 5.902, 5.425 |
| sat_margin_mv | saturation | at least 0 mV | -40.67 (miss) | 145.1 | 105.1 | -36.21 (miss) | 44.74 | 28.78 |

### ac (the whole filter)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| dc_gain_db |  |  | -1.532, -1.532 | -0.7995, -0.7995 | -0.7409, -0.7409 | -2.09, -2.09 | -1.011, -1.011 | -0.9393, -0.9393 |
| peak_db |  |  | -1.532 | -0.7516 | -0.6863 | -2.09 | -1.011 | -0.9322 |
| f3db |  |  | 7.129e+06 | 1.424e+07 | 8.735e+06 | 1.067e+07 | 1.106e+07 | 9.056e+06 |
| f3db_mhz | function_typ (tt only) | 9.3 to 10.7 MHz | 7.129 | 14.24 | 8.735 | 10.67 | 11.06 | 9.056 |
| peaking_db |  |  | 0 | 0.04794 | 0.05458 | 0 | 0.000476 | 0.00714 |

### startup (bias start-up)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| out_cm_final |  |  | 0.8308, 0.8308 | 0.8535, 0.8535 | 0.8503, 0.8503 | 0.8291, 0.8291 | 0.8347, 0.8347 | 0.8572, 0.8572 |
| x_cm_final |  |  | 0.8293, 0.8293 | 0.8537, 0.8537 | 0.8503, 0.8503 | 0.8278, 0.8278 | 0.8337, 0.8337 | 0.8576, 0.8576 |
| supply_final |  |  | 781.8, 781.8 | 816.2, 816.2 | 543.4, 543.4 | 1148, 1148 | 614.7, 614.7 | 978.4, 978.4 |
| vbn_final |  |  | 0.4253, 0.4253 | 0.3703, 0.3703 | 0.4293, 0.4293 | 0.3838, 0.3838 | 0.4387, 0.4387 | 0.3608, 0.3608 |
| t_out |  |  | 1.382e-06, 9.88e-06 | 1.07e-06, 9.352e-06 | 1.437e-06, 9.372e-06 | 1.101e-06, 9.869e-06 | 1.433e-06, 9.739e-06 | 1.14e-06, 9.525e-06 |
| t_x |  |  | 1.394e-06, 9.89e-06 | 1.075e-06, 9.379e-06 | 1.443e-06, 9.402e-06 | 1.11e-06, 9.875e-06 | 1.44e-06, 9.757e-06 | 1.147e-06, 9.551e-06 |
| t_bias |  |  | 9.725e-07, 9.79e-06 | 7.083e-07, 9.544e-06 | 1.027e-06, 9.608e-06 | 7.377e-07, 9.745e-06 | 1.053e-06, 9.693e-06 | 7.338e-07, 9.695e-06 |
| settle_us | startup | at most 5 us | 1.294, 0 | 0.9746, 0 | 1.343, 0 | 1.01, 0 | 1.34, 0 | 1.047, 0 |

### tm (negative-gm pair, test switch, comparator and counter in test mode)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|
| count |  |  | 140 | 257 | 160 | 0 | 207 | 166 |
| f_osc_mhz |  |  | 7.007 | 12.81 | 7.982 | 296.3 | 10.32 | 8.274 |
| implied_f3db_mhz |  |  | 7.629 | 14 | 8.718 | 0 | 11.28 | 9.045 |
| ac_f3db_mhz |  |  | 7.137 | 14.25 | 8.741 | 10.69 | 11.07 | 9.063 |
| f3db_over_fosc |  |  | 1.018 | 1.112 | 1.095 | 0.0361 | 1.072 | 1.095 |
| x_amp_mvpp |  |  | 187.1 | 464.3 | 445.5 | 0.6 | 291.5 | 541.4 |
| y_amp_mvpp |  |  | 167.4 | 415.4 | 397.4 | 0 | 261.7 | 483.6 |
| match_err_pct | test_mode | -3 to 3 % | 6.891 (miss) | -1.716 | -0.257 | -100 (miss) | 1.901 | -0.196 |
