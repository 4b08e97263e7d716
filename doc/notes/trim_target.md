# f3db_trimmed at ss, 105 C: three attempts and the trim target

The row asks for f-3dB within +/-7% of 10 MHz at -40, 27 and 105 C with the code held from a 27 C trim, at tt, ss and ff (trim bench). Each attempt below names the run that gave its figures.

| Attempt | What changed | Worst figures |
|---|---|---|
| 1 | First circuit: bias core at 0.56/0.5 um, in moderate inversion | -9.1% at ss, 105 C (the landed sign-off run of the first circuit) |
| 2 | Bias core at 3.2/3.5 um at the input pair's inversion level, triode pair at the input device's L; k set to the mean of f-3dB over the oscillation frequency at ss and ff (1.0825) | -7.31% at ss, 105 C and +6.15% at ff, 27 C (sign-off run of c99e4b3, and again of d7c36e3 on a clean clone) |
| 3 | Trim target 10.172 MHz in place of 10 MHz, written in the law table by its generator | -6.04% at ss, 105 C and +6.15% at ff, 27 C (`signoff sim signoff/haygm.toml trim --corner tt,ss,ff` on the commit that brought the target) |

Cause of the miss in attempt 2: at a held code every corner drifts down from its 27 C value on both sides, by -2.66% (-40 C) and -1.18% (105 C) at tt, -2.84% and -5.49% at ss, and -1.33% and -1.98% at ff (trim bench of the run of d7c36e3). A trim aimed at 10 MHz puts the top of each drift band on 10 MHz, so the band hangs below it: ss at 105 C read -7.31%, while the highest figure, ff at 27 C, was +6.15% and left room above.

Fix: the 27 C target is 10 MHz over one plus the mean middle of the three drift bands (-1.69%), 10.172 MHz. trim/make_law_table.py derives it from the trim bench's figures and writes it in trim/law_table.csv as target_mhz, and trim/haygm_trim.py picks the code whose predicted f-3dB lies nearest that target. The count of every corner is unchanged (193, 151 and 244); ss moves from code 26 to 27 and tt from 14 to 15, and ff stays at code 8, since 10.208 MHz is still its nearest prediction. The row then reads -0.40 to +2.08% at tt, -6.04 to -0.22% at ss and +4.05 to +6.15% at ff.

The margin is 0.96% at ss, 105 C and 0.85% at ff, 27 C. Most of the ff figure is the step between codes (the trim picks 10.21 MHz there) and the test-mode constant: f-3dB over the oscillation frequency is 1.111 at ff against k = 1.0825. An amplitude control for the test-mode oscillation, which would bring that ratio together at all corners (test_mode_swing in the pending list), is the larger remedy.
