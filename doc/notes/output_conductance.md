# Output conductance, its spread and the output common mode

The transconductor's output conductance is measured by the ota_dc bench at 1 MHz with the outputs held at 0.85 V, once with one output driven and once with both in antiphase (counted like G). Three targets are not met with the present cell. The attempts below are the sizing steps that were simulated, each with the figure it gave.

## Single-ended output conductance at tt

The target is 1.5% of G at tt, 27 C, mid code for both figures. The differential figure meets it and the single-ended one does not, because an output driven alone moves vbp through the loads' gate-drain capacitance.

| Attempt | Differential | Single-ended |
|---|---|---|
| 0.3 um composite input device, loads 104u/4u a unit | 1.61% | 2.63% |
| same, loads 156u/6u a unit | 1.40% | 2.33% |
| 0.5 um composite input device, loads 104u/5u, cmc 26u/1.25u (present) | 1.47% | 2.40% |

With vbp held by 1 nF the present cell reads 1.38% single-ended at 1 MHz, and 1.32% at 1 kHz.

## Spread over corners

The target is a change of at most 0.5% of G from tt, 27 C to any corner and temperature, with the unit current of the bias_dac table at mid code. The loads have 0.23 V of VSD at ss, 1.08 V, close to PSP's vdss of 0.17 to 0.19 V, so their conductance triples there.

| Corner, temperature | Differential | Change | Single-ended | Change |
|---|---|---|---|---|
| tt, -40 C | 1.31% | -0.16 | 2.28% | -0.11 |
| tt, 27 C | 1.47% | 0 | 2.40% | 0 |
| tt, 105 C | 1.85% | +0.38 | 2.75% | +0.35 |
| ss, -40 C | 1.85% | +0.38 | 2.98% | +0.59 |
| ss, 27 C | 2.15% | +0.68 | 3.27% | +0.87 |
| ss, 105 C | 3.44% | +1.97 | 4.80% | +2.40 |
| ff, -40 C | 1.08% | -0.39 | 1.91% | -0.48 |
| ff, 27 C | 1.24% | -0.23 | 2.03% | -0.36 |
| ff, 105 C | 1.58% | +0.11 | 2.33% | -0.07 |

The differential figure at ss, 105 C was 4.98% with loads of 64u/4u a unit, 3.39% with 104u/4u and 3.44% with the present 104u/5u. Lower density helps only until vdss stops falling, and a cascode does not fit the 1.08 V stack.

## Output common mode with mismatch

The design target is 15 mV, the limit 30 mV (headroom bench, five samples at each corner's own temperature). The worst figures were -22.4 mV at ss, 105 C with the first weak-inversion loads, -20.6 mV at ss and +20.0 mV at ff after the input-pair change, and are now +13.8 mV at tt, -9.6 mV at ss and +21.1 mV at ff after the vbp branch went to four units. At ff about 14 mV of it is systematic: the loads see 0.47 V of VSD at 1.32 V against the vbp diode's VSG, and the CMFB loop gain at X is only about 17 dB in normal mode (cmfb bench).

## Output and input capacitance

The output capacitance is 742 fF and the input capacitance 182 fF (ota_dc at tt), against 415 fF and 21 fF for the first circuit. The loads set most of the output capacitance and the top device XM1C the input capacitance. Narrower loads raise PSP's vdss at ss, 1.08 V, 105 C, code 31, where the headroom bench leaves less than 1 mV of margin.

| Change from the present cell | Differential | Single-ended | c_outp | c_inp | Load vdss, ss, 105 C, code 31 |
|---|---|---|---|---|---|
| none (loads 104u/5u, XM1C 98u/0.8u) | 1.47% | 2.40% | 742 fF | 182 fF | 0.188 V |
| XM1C 48u/0.8u | 1.58% | 2.46% | 708 fF | 113 fF | 0.188 V |
| XM1C 32u/0.8u, loads 62u/3u | 1.98% | 2.49% | 864 fF | 91 fF | 0.188 V |
| loads 78u/5u | 1.48% | 2.21% | 646 fF | 182 fF | 0.202 V |
| loads 52u/5u | 1.49% | 1.99% | 541 fF | 182 fF | 0.226 V |

The capacitance is read from the imaginary part at 1 MHz, so it includes the coupling into vbp.
