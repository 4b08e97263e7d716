# Q budget from the model's terms

Before the change of the design note Q centred on Butterworth, the filter was not centred on Butterworth: the ac bench read Q = 0.766 at tt, 27 C and mid code on the extracted core (ac bench, `signoff sim signoff/haygm.toml ac --corner tt`, Q from measure.f0_and_q), 8.3% above 0.707. The model bench's parameters, taken from block runs at each corner and temperature, let the Q of the model be built up one group of terms at a time, which shows where the excess and its spread over the corners come from.

The table comes from `make q-budget` (model/q_budget.py), which reads the model bench's runs at code 16 that `make model-grid` leaves in build/model_records/grid/blocks_code16 (commit 4bd9ad4, each corner at its own supply). Each column gives the change of Q when one group of terms joins the model: first the MIM capacitors C1 and C2 alone with ideal cells, then the device and wiring capacitance of X and Y with the next stage's input and G1's input, then the cells' output conductance and the CMFB sense resistors, and last the delay of each cell's transconductance.

| Corner | Supply (V) | Temperature (C) | Q, MIM alone | Device capacitance (%) | Losses (%) | Cell delay (%) | Q, model | Q against 0.707 (%) | f0 (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | -40 | 0.5718 | +39.13 | -4.98 | +0.85 | 0.7624 | +7.82 | 9.522 |
| tt | 1.2 | 27 | 0.5718 | +39.22 | -5.42 | +1.11 | 0.7613 | +7.66 | 9.758 |
| tt | 1.2 | 105 | 0.5718 | +39.72 | -6.58 | +1.40 | 0.7569 | +7.04 | 9.664 |
| ss | 1.08 | -40 | 0.5718 | +36.95 | -6.46 | +0.41 | 0.7354 | +4.00 | 7.328 |
| ss | 1.08 | 27 | 0.5717 | +37.45 | -7.40 | +0.69 | 0.7327 | +3.62 | 7.686 |
| ss | 1.08 | 105 | 0.5718 | +40.00 | -11.20 | +0.99 | 0.7179 | +1.52 | 7.663 |
| ff | 1.32 | -40 | 0.5719 | +41.64 | -4.25 | +1.34 | 0.7861 | +11.17 | 12.257 |
| ff | 1.32 | 27 | 0.5720 | +41.83 | -4.72 | +1.57 | 0.7851 | +11.02 | 12.287 |
| ff | 1.32 | 105 | 0.5719 | +42.35 | -5.75 | +1.86 | 0.7816 | +10.53 | 11.940 |

The MIM capacitors alone give sqrt(C1/C2) = 0.572 at every corner, because both capacitors follow the same MIM corner. The device and wiring capacitance then raises Q by 37 to 42%, since it is a far larger share of the capacitance across X (C1 is 0.95 pF against 2.67 pF of grounded device and wiring capacitance a side) than across Y. Its share follows the MIM corner against the MOS corner: the ss corner's larger MIM capacitors (wcs) take the least, +37.0 to +40.0%, and the ff corner's smaller ones (bcs) the most, +41.6 to +42.4%. That difference alone spreads Q by about 3.5% between ss and ff at 27 C. The losses lower Q by 4.3 to 11.2%, most at ss, 105 C, where the output conductance rises (design note Output conductance), and they set most of Q's fall with temperature at ss. The cells' delay adds 0.4 to 1.9%, most at ff.

At 27 C the model's Q is 0.7327 at ss, 0.7613 at tt and 0.7851 at ff, a spread of 7.0% about tt, where the transistors' ac response reads 0.740 at ss, -40 C, 0.766 at tt and 0.787 at ff, 105 C (model bench). Centring Q at 0.707 within +/-1.5% at every corner therefore needs the device capacitance's share at X brought near that at Y, so that the MIM corner no longer moves it, and then C1/C2 chosen with the losses counted.

The trim bench now prints Q for the transistors at each temperature. At 27 C and the trimmed code it reads 0.7336 at ss (code 27), 0.7665 at tt (code 15) and 0.7880 at ff (code 8) in the clean-clone CI run of 669e1b9, within 0.006 of the model's figures at mid code in the table above.

The table above is the budget of that earlier design. The design note Q centred on Butterworth gives the change that followed from it.

## After the Q centring

The same ladder on the present design (`make q-budget` after `make model-grid`, both on the design with gate oxide at Y and the CMFB target offset) starts from a MIM-alone Q of 0.80, because C2's MIM part is now 0.94 pF against C1's 0.60 pF. The device and wiring capacitance, now including the gate oxide at Y, lowers it by 4 to 10%.

| Corner | Supply (V) | Temperature (C) | Q, MIM alone | Device capacitance (%) | Losses (%) | Cell delay (%) | Q, model | Q against 0.707 (%) | f0 (MHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | -40 | 0.7994 | -8.94 | -4.73 | +0.88 | 0.6996 | -1.06 | 10.233 |
| tt | 1.2 | 27 | 0.7999 | -8.49 | -5.18 | +1.15 | 0.7020 | -0.72 | 10.524 |
| tt | 1.2 | 105 | 0.7998 | -7.74 | -6.29 | +1.46 | 0.7016 | -0.78 | 10.451 |
| ss | 1.08 | -40 | 0.7994 | -7.51 | -6.28 | +0.45 | 0.6960 | -1.57 | 8.197 |
| ss | 1.08 | 27 | 0.7995 | -6.76 | -7.21 | +0.76 | 0.6969 | -1.44 | 8.619 |
| ss | 1.08 | 105 | 0.7994 | -4.30 | -10.97 | +1.09 | 0.6886 | -2.62 | 8.583 |
| ff | 1.32 | -40 | 0.7995 | -10.36 | -3.99 | +1.33 | 0.6973 | -1.39 | 12.601 |
| ff | 1.32 | 27 | 0.7995 | -9.83 | -4.47 | +1.57 | 0.6995 | -1.07 | 12.679 |
| ff | 1.32 | 105 | 0.7995 | -9.15 | -5.39 | +1.83 | 0.6998 | -1.04 | 12.360 |

The capacitance step now moves against the losses: it takes the least from Q at ss (-6.8% at 27 C), where the losses take the most (-7.2%), and the most at ff (-9.8%), where the losses take the least (-4.5%). The model reads Q about 0.005 below the transistors (0.7020 against 0.7071 at tt, 27 C), as before.

## Costs of holding Q

| Figure | Before | After | Source |
|---|---|---|---|
| Power at tt, mid code | 0.823 mW | 0.823 mW (0.822 with the CMFB target offset) | power bench |
| Noise, worst over corners and temperatures | 184 uV | 176 uV | trim bench |
| THD at 200 mVpp, worst over 15 samples | -52.53 dBc | -51.94 dBc | thd bench |
| Saturation margin at ss, 1.08 V, 105 C, code 31 | -3.96 mV | -3.89 mV before the CMFB target offset, +3.27 mV with it | headroom bench |

The "before" column comes from the clean-clone CI run of 669e1b9, the "after" column from `signoff run signoff/haygm.toml` on commit f242cc1 (power and saturation from the signoff sim runs named in the design note Saturation at ss, 1.08 V, 105 C, code 31). The centring was bought with capacitance, not current, so f-3dB at tt and mid code stays at 10.43 MHz and no saturation margin was spent on it.
