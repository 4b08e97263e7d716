# G over temperature with a moderate-inversion input device

The first composite input pair (XM1 w=10.5u l=0.3u at 2.0 uA per square, triode pair at l=0.5u, beta1/beta3 = 10) let G move +7.1% and -7.8% from its 27 C value between -40 and 105 C at tt, mid code (g_temp deck on the DAC and bias core, against +1.7% and -3.5% for the first circuit). gm1 held within 3%, but G/gm1 fell 12%, because the triode pair's conductance follows VGS1 - VT while a moderate-inversion gm1 does not, and the heavy degeneration passed that straight to G. XM1 is now 8u/0.5u at 4.4 uA per square (gm/Id 10, the first circuit's level) with the triode pair at the same L and beta1/beta3 = 4.6. G/gm1 then moves -1.5% and +2.4% at tt, -1.5% and +2.2% at ss and -1.6% and +2.6% at ff, and with the present bias core G moves +2.1% and -4.0% at tt, -0.2% and -1.9% at ss and +4.1% and -5.6% at ff.

## Attempts and the present figures

The target is G within +/-2% of its 27 C value from -40 to 105 C at each corner, at a held code (g_temp bench: one haygm_ota with its haygm_cmfb on the bias core and the DAC at mid code, outputs held at 0.85 V).

| Attempt | What changed | G from 27 C to -40 C and to 105 C |
|---|---|---|
| 1 | First circuit: bias core 0.56/0.5 um in moderate inversion | f-3dB at a held code +2.6% and -5.2% at tt (trim bench of the first circuit's sign-off run) |
| 2 | Composite input device 10.5/0.3 um at 2.0 uA per square, beta1/beta3 = 10 | +7.1% and -7.8% at tt |
| 3 | XM1 8/0.5 um at 4.4 uA per square, triode pair at the same L, beta1/beta3 = 4.6 | +2.1% and -4.0% at tt, -0.2% and -1.9% at ss, +4.1% and -5.6% at ff, with the bias core of that time |
| present | Attempt 3 with the bias core at the input pair's inversion level (3.2/3.5 um), the law I = Iref (6 + code)/22 and the drawn core | -2.77% and -0.33% at tt, -5.23% and +1.98% at ss, -0.58% and -2.24% at ff (`signoff sim signoff/haygm.toml g_temp --corner tt,ss,ff` on commit 82c9511) |

The target is missed at ss, -40 C and at ff, 105 C. The drift left over is taken up by the trim target, which is aimed above 10 MHz by the mean middle of the drift bands (design note f3db_trimmed at ss, 105 C: three attempts and the trim target), so the specification's row f3db_trimmed is met (-6.04 to +6.15% against +/-7% in the CI run of 6d4c907), and the design target stays in signoff/pending as g_over_temperature.
