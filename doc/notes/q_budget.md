# Q budget from the model's terms

The filter is not centred on Butterworth: the ac bench reads Q = 0.766 at tt, 27 C and mid code on the extracted core (ac bench, `signoff sim signoff/haygm.toml ac --corner tt`, Q from measure.f0_and_q), 8.3% above 0.707. The model bench's parameters, taken from block runs at each corner and temperature, let the Q of the model be built up one group of terms at a time, which shows where the excess and its spread over the corners come from.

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

This budget is the model's. It does not yet give the cost of each remedy in power, noise, THD or saturation margin, nor a mismatch budget of Q, and no design change has been tried.
