# Trimmed error budget

The trimmed f-3dB error at any temperature is the sum of four parts: the 27 C target's offset from 10 MHz, half a code step of the law at the code the corner trims to, k's error at the trim point, and the drift from 27 C to the temperature. Mismatch adds k's spread between parts. The specification allows +/-7% at -40, 27 and 105 C.

## Nominal parts

The figures come from the trim bench in the clean-clone CI run of 80fb7da (Q-centred design with the CMFB target offset). A match of +x% at the trim point makes the part trim x% low.

| Part | tt (code 15) | ss (code 25) | ff (code 9) |
|---|---|---|---|
| Target offset (10.175 MHz) | +1.75% | +1.75% | +1.75% |
| Half a code step (1/2 of 2.6%, 1.7% and 3.9%) | +/-1.3% | +/-0.9% | +/-1.9% |
| k's error at the trim point (match) | -0.22% (trims +0.22%) | -0.86% (trims +0.86%) | +0.54% (trims -0.54%) |
| Drift band from 27 C at the held code | -3.27% to 0 | -3.91% to 0 | -1.88% to 0 |
| Trimmed error, measured | -1.61% to +1.71% | -1.03% to +3.00% | -0.06% to +1.85% |

The drift band's middle is placed on 10 MHz on average over the corners by the target, so each corner's error spans about its drift band, shifted by the rounding of its code and its k error. ss comes out highest at 27 C, +3.00%, because its k error and its rounding both trim it high.

Before the Q centring the tm bench read k's error as +2.2% at ss and -2.2% at ff (design note Test-mode swing), the drift band reached -5.5% at ss (trim bench of the sign-off run of d7c36e3), and the worst trimmed error was 6.15% at ff (clean-clone CI runs of 4bd9ad4 and 669e1b9). The worst figure is now 3.00%.

| Figure | Before | After |
|---|---|---|
| f3db_trimmed, worst | 6.15% (ff) | 3.00% (ss, 27 C) |
| k's error, worst of the three corners | 2.2% (tm bench) | 0.86% (trim bench at 27 C) |
| Drift band, widest | 5.5% (ss) | 3.9% (ss) |

## With mismatch

make trim-mismatch (document Trim with mismatch, seed 7, 10 samples a corner on 80fb7da) gives k's spread between parts directly, as f-3dB over the oscillation frequency at 27 C and mid code: a sigma of 1.98% at ss and 1.74% at ff. It follows Q, whose sigma is 1.57% at ss and 1.88% at ff at 27 C, sample by sample: the sample with the lowest Q (0.677, sample 7 at both corners) has the lowest ratio (0.957) and the largest match error (+4.45% at ss, +4.23% at ff). Its trimmed error reaches -7.46% at ss, -40 C.

At 3 sigma k alone then spans about +/-6%, so the budget does not close: ss would reach about +9.5% at 27 C and -8.2% at -40 C, and ff about +8.3% and -7.8%. With a k sigma of 0.6%, which a Q sigma near 0.5% would give, the same sums are +5.3% and -4.0% at ss and +4.9% and -4.4% at ff, inside +/-7%.

## Where Q's mismatch comes from

Q is about sqrt(G2 G3 C1 / C2) / G4 with the node capacitances counted, so each cell's own G mismatch reaches Q: a 1.4% sigma of G in each cell gives about 1.7% of Q. The ota_dc bench on the schematic gives G/gm1 a sigma of 0.6% over 20 samples at tt; the rest of each cell's G mismatch comes through its current and its input and triode devices, whose shares have not been separated, nor has the share of the node capacitances. The triode devices are 1.75/0.5 um, under 1 um2 each. Holding Q's sigma near 0.5% needs the cells' G to match to about 0.4%, several times the present device area of the triode and input devices in the drawn haygm_ota, which is not done yet. The pending row trim_mismatch holds it.
