# Saturation at ss, 1.08 V, 105 C, code 31

The saturation row asks for VDS - VDSsat (PSP's vdss) of at least 0 for the tails and PMOS loads at code 31 with the outputs at the peaks of 200 mVpp. Its worst point is ss, 1.08 V, 105 C. Each attempt below names the run that gave its figure.

| Attempt | What changed | Least margin at ss, 105 C, code 31 |
|---|---|---|
| 1 | First circuit: strong-inversion loads 40/1 um class, tails on the 8u/1u unit, DAC law I = Iref (12 + code)/28 | tails 41 mV short, loads passing only because the common mode sat 24.5 mV low (landed sign-off run of the first circuit) |
| 2 | Weak-inversion fixed loads 624u/5u, composite input pair for a lower VGS1, same DAC law | +0.74 mV (headroom bench on the extracted core, commit dddbc96) |
| 3 | DAC law I = Iref (6 + code)/22, which the ss corner needs to trim at all (design note Trim reach of the DAC law); 9% more current at code 31 | -3.96 mV, CMFB load XCP of G2 (sign-off runs of c99e4b3 and d7c36e3) |
| 4 | Code-following offset on vref (XMV), tried and taken out | +5.44 mV, but the test_mode row missed at ff |
| 5 | Code-following offset on the CMFB's reference alone (XRV, XMVN and a mirror that returns its current to vref), after the Q centring | +3.27 mV, CMFB load XCP of G2 (kept) |

## Where the margin is

The headroom bench of the run of d7c36e3 at ss, 105 C, code 31 gives, for G2 (the cell that drives Y): fixed load XLP +1.3 mV, CMFB load XCP -3.96 mV, tails +60.6 and +63.4 mV; the least tail margin of any cell is +38.9 mV (G3). Y sits 5.4 mV and X 7.4 mV below 0.85 V there. So the stack has about 35 mV to spare in total, all of it on the tail side: at the output peak a load has VSD = 1.08 - 0.85 - 0.05 = 0.18 V, while PSP's vdss of a PMOS stays near 0.18 to 0.2 V at 105 C however weak its inversion (design note Device points before sizing).

## What would close it, and what it costs

- A common-mode target about 10 mV below 0.85 V moves that margin from the tails to the loads (loads near +6 mV, tails near +29 mV). The CMFB compares the output common mode with vref, which two 100 kOhm rppd resistors take from the inputs, so the target needs an offset of its own: a divider on vref would need about 4.2 MOhm (some 8 mm of 0.5 um rppd) to ground for 10 mV, and an asymmetric CMFB error pair changes the drawn haygm_cmfb. Either way every output's common mode moves by the same 10 mV, and the cm_error row, now -16.9 to +20.4 mV with mismatch against +/-30, would reach about -27 mV.
- A lower code-31 current (a larger a in the DAC law) gives back the 9% of attempt 3, but the ss corner then cannot reach 10 MHz at code 31 with its 3-sigma bias mismatch (design note Trim reach of the DAC law).
- Wider CMFB loads at the same L lower XCP's vdss by a few mV only, and the fixed load beside it is at +1.3 mV; longer ones move the cmc pole that sets the CMFB phase margin (design note CMFB phase margin after the input-pair change).

A first look at the offset target: the headroom bench at ss on a scratch copy whose input common mode was 0.84 V instead of 0.85 V, which lowers vref and every output common mode by the same 10 mV (`signoff sim signoff/haygm.toml headroom --corner ss`, figures against 0.85 V), gave a least saturation margin of +3.7 mV at 105 C (XCP and XCN of G2; fixed loads +8.6 mV, least tail +32.5 mV) and cm_error from -26.2 mV (sample 4) to +1.9 mV. So a target 10 mV low closes the row at ss with about 4 mV of cm_error margin left there; ff was not run.

## Attempt 4: a common-mode target that follows the code, tried and not kept

The sense node of the CMFB is inside the drawn haygm_cmfb, so the offset is made on vref in the top level: XMV, an NMOS of 0.5/7.5 um on vbn (about a hundredth of a bias unit), sinks current from vref through the 50 kOhm of the two input sense resistors. Its current follows the code, so the target is lowest at code 31, where the loads need it, and moves by about 1 mV at code 0. A first try at 0.5/5 um lowered X by 19 mV and Y by 14 mV at ss, 105 C, code 31, which gave +9.1 mV of saturation margin but -27.2 mV of cm_error at ss sample 4. At 0.5/7.5 um the headroom bench (`signoff sim signoff/haygm.toml headroom --corner ss,ff,tt`) gives:

| Figure | Before | With XMV |
|---|---|---|
| least saturation margin, tt, ss and ff at -40, 27 and 105 C | -3.96 mV (ss, 105 C) | +5.44 mV (ss, 105 C, XCP and XCN of G2) |
| least tail margin, ss, 105 C | +38.9 mV | +28.4 mV |
| X and Y common mode, ss, 105 C, code 31 | -7.4 and -5.4 mV | -21.2 and -15.4 mV |
| cm_error, 5 samples at each corner | -16.9 to +20.4 mV | -24.1 to +17.2 mV |

That met the saturation row, and the cm_error row kept 5.9 mV of margin against its 30 mV limit. The ac bench read 10.457 MHz at tt and mid code against 10.470 before. But the tm bench at ff (`signoff sim signoff/haygm.toml tm --corner ff,ss`) then counted 235 instead of 236, and match_err_pct fell from -2.73% to -3.03%, past the test_mode row's -3% (ss: +2.61%). The test_mode row had been met, so XMV was taken out again and the saturation row stays in signoff/pending with -3.96 mV. Re-centring k on the new ss and ff ratios (1.056 and 1.1118) would give -2.90% and +2.74%, too thin a margin against one count (0.43%) to build on; the test-mode swing control that test_mode_swing asks for has to come first, after which XMV (or the same target by another means) can go back in. At the corner crossings the same bench gives +5.44 mV at ss_hot (ss, 1.08 V, 105 C, the ss sign-off point) and -4.88 mV at ff_low_supply (ff at 1.08 V and 105 C with bcs passives), against -3.96 and -14.8 mV before (`signoff sim crossings/haygm_crossings.toml headroom --corner ff_low_supply --at temp=105`); with XMV in place; the ff crossing at the low supply would have stayed in crossings_final.

## Attempt 5: the offset on the CMFB's reference alone (kept)

After the Q centring (design note Q centred on Butterworth), k's error at the trim point is under 0.5% at every corner, so the test_mode row no longer limits the common-mode target. The offset now sits between vref and the CMFB's reference input, vrefc. XMVN (0.5/7.5 um on vbn, the same device as XMV) draws its current through XRV (50 kOhm), and a PMOS mirror fed by XMVD, a copy of XMVN, returns the same current to vref. So vref stays the sensed input common mode, which a later cascade can share between its biquads, and only the CMFB target falls, by about 14 mV at ss, 105 C, code 31. The current follows the code, so the target moves by under 1 mV at code 0.

A first try returned the current through a PMOS of 2.5/5 um on vbp instead of the mirror. It gave about twice XMVN's current, which raised vref by 10.5 mV and left the target only 3.3 mV lower, so the margin stayed at -4.05 mV.

The headroom bench (`signoff sim signoff/haygm.toml headroom --corner ss,tt,ff`, extracted core) gives:

| Figure | Before (Q-centred design) | With the offset on vrefc |
|---|---|---|
| least saturation margin, tt, ss and ff at -40, 27 and 105 C | -3.885 mV (ss, 105 C) | +3.273 mV (ss, 105 C, XCP of G2) |
| X and Y common mode, ss, 105 C, code 31 | -5.5 and -4.2 mV | -16.3 and -11.9 mV |
| cm_error, 5 samples at each corner | -16.9 to +20.4 mV | -23.4 to +17.1 mV |

The other rows were rerun on the same netlist: test_mode -0.32 to +0.28% (tm bench at tt, ss and ff, counts 209, 161 and 246), cmfb phase margin 76.2 degrees or more, start-up 3.62 us at ss, power 0.822 mW at tt.

At the crossing ff_low_supply (ff at 1.08 V, 105 C, bcs passives) the margin at code 31 is -6.50 mV, against -14.8 mV before. That corner never trims to code 31. The ac bench at ff, 1.08 V, 27 C reads 11.575 MHz at mid code, so the trim picks code 12 there, and a bias current 3 sigma low (2.27% sigma of Iref, about 1.3% of f-3dB, design note Bias core matching and temperature tracking) needs about two codes more (3.1% a code there). The headroom bench with its margin code set (`HAYGM_MARGIN_CODE=14 signoff sim crossings/haygm_crossings.toml headroom --corner ff_low_supply --at temp=105`) gives +10.34 mV at code 14 and +7.96 mV at code 16.

## Common modes of a cascade

With vref shared between two biquads, each biquad's outputs sit at its own offset below the shared vref, so the second stage's output common mode at ss, 105 C, code 31 is about the first's, -11.9 mV. If each biquad sensed its own inputs instead, the second stage's vref would be the first stage's output common mode, and the offsets would add to about -24 mV before mismatch. These cascade figures are sums of the single-biquad figures above, not a simulation of two biquads.
