# Corner crossings

The sign-off corners move process, supply, temperature and the passives together: tt at 1.2 V and 27 C, ss at 1.08 V and -40 C with the resistor, capacitor and HBT corners at wcs, and ff at 1.32 V and 105 C with them at bcs. Each crossing takes one of these settings of ss or ff to the other end of the specification's range and keeps the rest, but ff_low_supply_cold, which takes both the supply and the temperature of ff to the other end, the low end of the spread of f-3dB over the test-mode oscillation frequency. The shortest bench of every block runs once at each crossing, with no mismatch samples, on the merged extraction of the drawn haygm_ota and haygm_cmfb and the schematics of the other cells; ota_dc runs on the schematic, because it reads devices by name.

These figures come from the cells of commit d30e28f (cells and benches), with the cmfb bench of dfa3d8a, rerun after the other benches.

You can repeat the runs with `make crossings` (CROSSINGS_JOBS=N sets the simulations at a time, 5 in this run), which runs every bench with `signoff sim` at the corners of crossings/haygm_crossings.toml and writes this file. A figure that a row of the specification judges has the row's limit beside it, and a value outside that limit is marked (miss). A figure printed more than once lists its values in the order the bench printed them.

## Crossings

| Crossing | Process | Supply (V) | Temperature (C) | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| ss_hot | ss | 1.08 | 105 | wcs | wcs | wcs |
| ff_cold | ff | 1.32 | -40 | bcs | bcs | bcs |
| ss_high_supply | ss | 1.32 | -40 | wcs | wcs | wcs |
| ff_low_supply | ff | 1.08 | 105 | bcs | bcs | bcs |
| ff_low_supply_cold | ff | 1.08 | -40 | bcs | bcs | bcs |
| ss_fast_passives | ss | 1.08 | -40 | bcs | bcs | wcs |
| ff_slow_passives | ff | 1.32 | 105 | wcs | wcs | bcs |

## Misses

| Crossing | Bench | Figure | Value | Row | Limit |
|---|---|---|---|---|---|
| ff_low_supply | headroom | sat_margin_mv | -6.509 | saturation | at least 0 mV |

## Figures

### ota_dc (haygm_ota)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ff_low_supply_cold | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|---|
| gm1_us |  |  | 574.3 | 881 | 800.2 | 618.1 | 881 | 800.2 | 618.1 |
| ioc_ua |  |  | -2.912 | -7.719 | 9.113 | -17.45 | -10.28 | 6.578 | -15.54 |
| g_us |  |  | 293 | 443.2 | 400.4 | 318.4 | 443.2 | 400.4 | 318.4 |
| g_ratio |  |  | 0.5102 | 0.503 | 0.5003 | 0.5151 | 0.503 | 0.5003 | 0.5151 |
| g_ripple_pct |  |  | 3.621 | 6.68 | 6.293 | 4.039 | 6.68 | 6.293 | 4.039 |
| g_ripple100_pct |  |  | 0.9143 | 1.714 | 1.514 | 1.025 | 1.714 | 1.514 | 1.025 |
| gds_outp_us |  |  | 13.86 | 8.468 | 8.144 | 13.8 | 13.55 | 13.18 | 6.946 |
| gds_outp_pct |  |  | 4.73 | 1.911 | 2.034 | 4.336 | 3.058 | 3.292 | 2.182 |
| c_outp_ff |  |  | 821 | 790.7 | 795.3 | 809.4 | 841.7 | 841.1 | 665.6 |
| gds_outn_us |  |  | 13.86 | 8.468 | 8.144 | 13.8 | 13.55 | 13.18 | 6.946 |
| gds_outn_pct |  |  | 4.73 | 1.911 | 2.034 | 4.336 | 3.058 | 3.292 | 2.182 |
| c_outn_ff |  |  | 821 | 790.7 | 795.3 | 809.4 | 841.7 | 841.1 | 665.6 |
| gds_diff_us |  |  | 9.896 | 4.75 | 4.438 | 9.997 | 9.544 | 9.23 | 4.2 |
| gds_diff_pct |  |  | 3.377 | 1.072 | 1.109 | 3.14 | 2.153 | 2.306 | 1.319 |
| c_inp_ff |  |  | 181.1 | 185.4 | 174.8 | 192.4 | 185.4 | 174.8 | 192.4 |
| c_inn_ff |  |  | 181.1 | 185.4 | 174.8 | 192.4 | 185.4 | 174.8 | 192.4 |

### bias_dac (haygm_bias and haygm_trim_dac)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ff_low_supply_cold | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|---|
| i_mid_ua |  |  | 11.09 | 9.247 | 6.74 | 15.33 | 8.513 | 8.057 | 12.26 |
| bias_supply_ua |  |  | 74.16 | 64.77 | 44.42 | 106.2 | 59.79 | 52.47 | 86.55 |
| i_vbp_ua |  |  | 44.23 | 39.47 | 25.91 | 64.9 | 36.62 | 30.56 | 53.37 |
| i_code0_ua |  |  | 3.024 | 2.522 | 1.838 | 4.182 | 2.322 | 2.198 | 3.344 |
| i_code31_ua |  |  | 18.64 | 15.55 | 11.34 | 25.78 | 14.32 | 13.55 | 20.62 |
| dac_law_err_pct |  |  | 0.02214 | 0.009405 | 0.009869 | 0.02218 | 0.01253 | 0.01585 | 0.02546 |
| dac_step_min_na |  |  | 503.4 | 420.3 | 305.9 | 696 | 386.9 | 366.1 | 556.8 |
| dac_monotonic |  |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

### comparator (haygm_comparator)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ff_low_supply_cold | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|---|
| vsupply |  |  | 1.08 | 1.32 | 1.32 | 1.08 | 1.08 | 1.08 | 1.32 |
| clk_fall_edge |  |  | 2.51e-08 | 2.505e-08 | 2.507e-08 | 2.507e-08 | 2.507e-08 | 2.51e-08 | 2.506e-08 |
| out_fall |  |  | 2.594e-08 | 2.541e-08 | 2.557e-08 | 2.561e-08 | 2.561e-08 | 2.597e-08 | 2.546e-08 |
| clk_rise_edge |  |  | 4.51e-08 | 4.505e-08 | 4.507e-08 | 4.507e-08 | 4.507e-08 | 4.51e-08 | 4.506e-08 |
| out_rise |  |  | 4.599e-08 | 4.543e-08 | 4.559e-08 | 4.566e-08 | 4.565e-08 | 4.602e-08 | 4.549e-08 |
| delay_fall_ns |  |  | 0.8365 | 0.3525 | 0.4953 | 0.544 | 0.532 | 0.869 | 0.4024 |
| delay_rise_ns |  |  | 0.8918 | 0.3773 | 0.5234 | 0.5854 | 0.572 | 0.9224 | 0.4305 |
| t_decide_ns |  |  | 0.8918 | 0.3773 | 0.5234 | 0.5854 | 0.572 | 0.9224 | 0.4305 |
| out_a |  |  | 1.08 | 1.32 | 1.32 | 1.08 | 1.08 | 1.08 | 1.32 |
| out_b |  |  | 3.138e-07 | 1.113e-07 | 8.63e-09 | 1.12e-05 | 6.959e-08 | 5.375e-09 | 1.086e-05 |
| out_c |  |  | 1.08 | 1.32 | 1.32 | 1.08 | 1.08 | 1.08 | 1.32 |
| out_d |  |  | 3.138e-07 | 1.113e-07 | 8.63e-09 | 1.12e-05 | 6.959e-08 | 5.375e-09 | 1.086e-05 |
| functional_ok |  |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| idle_current |  |  | -3.289e-08 | -2.466e-08 | -1.716e-08 | -1.108e-07 | -2.055e-08 | -1.88e-08 | -1.276e-07 |
| out_idle |  |  | 3.141e-07 | 1.114e-07 | 8.659e-09 | 1.12e-05 | 6.965e-08 | 5.434e-09 | 1.086e-05 |
| cmp_idle_ua |  |  | 0.03289 | 0.02466 | 0.01716 | 0.1108 | 0.02055 | 0.0188 | 0.1276 |
| out_tm_low_v |  |  | 3.141e-07 | 1.114e-07 | 8.659e-09 | 1.12e-05 | 6.965e-08 | 5.434e-09 | 1.086e-05 |
| t_up |  |  | 1.656e-06 | 1.655e-06 | 1.656e-06 | 1.656e-06 | 1.656e-06 | 1.656e-06 | 1.656e-06 |
| t_down |  |  | 4.656e-06 | 4.655e-06 | 4.656e-06 | 4.656e-06 | 4.656e-06 | 4.656e-06 | 4.656e-06 |
| vid_up |  |  | 0.0001231 | 0.0001098 | 0.0001139 | 0.0001147 | 0.0001148 | 0.0001253 | 0.0001109 |
| vid_down |  |  | -0.000122 | -0.0001092 | -0.0001133 | -0.0001137 | -0.000114 | -0.0001243 | -0.0001103 |
| offset_mv |  |  | 0.00057 | 0.00027 | 0.00028 | 0.00048 | 0.00041 | 0.00051 | 0.0003 |
| hysteresis_mv |  |  | 0.2451 | 0.219 | 0.2272 | 0.2284 | 0.2289 | 0.2496 | 0.2212 |
| edge_up |  |  | 2.51e-08 | 2.505e-08 | 2.507e-08 | 2.507e-08 | 2.507e-08 | 2.51e-08 | 2.506e-08 |
| split_up |  |  | 2.592e-08 | 2.54e-08 | 2.554e-08 | 2.564e-08 | 2.56e-08 | 2.597e-08 | 2.549e-08 |
| edge_down |  |  | 2.51e-08 | 2.505e-08 | 2.507e-08 | 2.507e-08 | 2.507e-08 | 2.51e-08 | 2.506e-08 |
| split_down |  |  | 2.592e-08 | 2.54e-08 | 2.554e-08 | 2.564e-08 | 2.56e-08 | 2.597e-08 | 2.549e-08 |
| t_latch_up_ns |  |  | 0.8166 | 0.3499 | 0.4691 | 0.573 | 0.5244 | 0.865 | 0.4316 |
| t_latch_down_ns |  |  | 0.8169 | 0.35 | 0.4691 | 0.5735 | 0.5245 | 0.8653 | 0.4319 |
| t_latch_ns |  |  | 0.8169 | 0.35 | 0.4691 | 0.5735 | 0.5245 | 0.8653 | 0.4319 |

### cmfb (haygm_cmfb in the filter)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ff_low_supply_cold | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|---|
| pm_deg | cmfb_phase_margin | at least 55 deg | 108.9, 85.41, 90.65, 85.63 | 92.38, 79.62, 78.94, 79.98 | 93.45, 79.85, 79.54, 79.93 | 113.5, 89.9, 95.75, 90.81 | 98.06, 83.09, 83.71, 83.31 | 97.99, 81.75, 82.51, 81.63 | 97.65, 80.39, 84.22, 80.65 |

### headroom (the filter's common modes and saturation margins)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ff_low_supply_cold | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|---|
| cm_err_mv | cm_error | -30 to 30 mV | -0.4145, -0.6844, -9.369, -7.249, -16.29, -11.94 | 4.337, 2.472, 1.655, 0.7932, -1.034, -1.269 | 3.34, 2.704, 0.7569, 0.5605, -1.643, -1.345 | -0.0741, -3.987, -10.88, -10.34, -19.94, -16.6 | -2.966, -3.891, -9.309, -8.307, -13.57, -11.51 | -3.197, -2.781, -9.504, -7.685, -13.53, -10.72 | 9.354, 2.866, 5.501, 2.058, 1.792, -0.321 |
| margin_code |  |  | 31 | 31 | 31 | 31 | 31 | 31 | 31 |
| sat_margin_mv | saturation | at least 0 mV | 3.272 | 203.3 | 151.1 | -6.509 (miss) | 63.91 | 67.48 | 112.3 |

### ac (the whole filter)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ff_low_supply_cold | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|---|
| dc_gain_db |  |  | -0.4899, -0.4899 | -0.2883, -0.2883 | -0.2646, -0.2646 | -0.6361, -0.6361 | -0.3631, -0.3631 | -0.3635, -0.3635 | -0.3194, -0.3194 |
| peak_db |  |  | -0.4899 | -0.2883 | -0.264 | -0.6361 | -0.3631 | -0.3635 | -0.3194 |
| f3db |  |  | 8.385e+06 | 1.23e+07 | 8.726e+06 | 1.074e+07 | 1.14e+07 | 1.005e+07 | 9.848e+06 |
| f3db_mhz | function_typ (tt only) | 9.3 to 10.7 MHz | 8.385 | 12.3 | 8.726 | 10.74 | 11.4 | 10.05 | 9.848 |
| peaking_db |  |  | 0 | 0 | 0.000628 | 0 | 0 | 0 | 0 |

### startup (bias start-up)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ff_low_supply_cold | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|---|
| out_cm_final |  |  | 0.8428, 0.8428, 0.8428 | 0.8508, 0.8508, 0.8508 | 0.8506, 0.8506, 0.8506 | 0.8397, 0.8397, 0.8397 | 0.8417, 0.8417, 0.8417 | 0.8423, 0.8423, 0.8423 | 0.8521, 0.8521, 0.8521 |
| x_cm_final |  |  | 0.8406, 0.8406, 0.8406 | 0.8517, 0.8517, 0.8517 | 0.8508, 0.8508, 0.8508 | 0.8391, 0.8391, 0.8391 | 0.8407, 0.8407, 0.8407 | 0.8405, 0.8405, 0.8405 | 0.8555, 0.8555, 0.8555 |
| supply_final |  |  | 743.7, 743.7, 743.8 | 664.5, 664.5, 664.5 | 437.9, 437.9, 437.9 | 1091, 1091, 1091 | 613.3, 613.3, 613.3 | 514.2, 514.2, 514.2 | 901, 901, 901 |
| vbn_final |  |  | 0.3162, 0.3162, 0.3162 | 0.2946, 0.2946, 0.2946 | 0.3667, 0.3667, 0.3667 | 0.2543, 0.2543, 0.2543 | 0.2909, 0.2909, 0.2909 | 0.3743, 0.3743, 0.3743 | 0.2369, 0.2369, 0.2369 |
| settle_us | startup | at most 5 us | 2.618, 0, 2.59 | 2.237, 0, 2.245 | 3.277, 0, 3.288 | 2.087, 0, 2.049 | 2.377, 0, 2.378 | 3.022, 0, 3.021 | 2.257, 0, 2.224 |
| supply_release |  |  | 36.36 | 113.8 | 75.47 | 55.74 | 75.44 | 47.1 | 82.23 |

### tm (negative-gm pair, test switch, comparator and counter in test mode)

| Figure | Row | Limit | ss_hot | ff_cold | ss_high_supply | ff_low_supply | ff_low_supply_cold | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|---|---|---|
| count |  |  | 169 | 253 | 174 | 224 | 238 | 205 | 199 |
| f_osc_mhz |  |  | 8.431 | 12.64 | 8.711 | 11.22 | 11.91 | 10.26 | 9.952 |
| implied_f3db_mhz |  |  | 8.257 | 12.6 | 8.663 | 10.94 | 11.63 | 10.02 | 9.908 |
| ac_f3db_mhz |  |  | 8.396 | 12.31 | 8.733 | 10.75 | 11.41 | 10.06 | 9.858 |
| f3db_over_fosc |  |  | 0.9958 | 0.9742 | 1.002 | 0.9579 | 0.9578 | 0.98 | 0.9906 |
| x_amp_mvpp |  |  | 147.4 | 160.1 | 162.9 | 133.1 | 145.5 | 159.6 | 186.2 |
| y_amp_mvpp |  |  | 111.1 | 112.8 | 118.8 | 97.5 | 103.2 | 115.9 | 134.3 |
| match_err_pct | test_mode | -3 to 3 % | -1.648 | 2.291 | -0.807 | 1.809 | 1.915 | -0.41 | 0.508 |
