# Test-mode match at the fast crossings

The tm bench at ff, 1.08 V, -40 C counted 238, which implied an f-3dB 3.334% above the ac f-3dB at code 16 (f-3dB/f_osc 0.9578 against the law table's k of 0.9908), against the 3% of the specification's test-mode row. ff at 1.32 V, -40 C read +3.385% and ff at 1.08 V, 105 C +3.226% (`make trim-points` on the cells and benches of d30e28f, run before that commit). The sign-off corners leave these crossings out, and the nine trim points and the two sign-off corners that k was fitted on all lay within 1.7%.

## Cause

Three things added up.

1. The filter benches did not simulate the extraction. layout/merge_fingers.py dropped each finger's pre_layout=0, so the merged devices took the kit's pre-layout overlap and channel-length terms, and it joined the fingers into one device of ng fingers, whose fringe capacitance the kit's model card divides by ng. At ff, 1.08 V, 27 C, code 16 (ac bench) that merge read f-3dB 11.537 MHz, f0 11.832 MHz and Q 0.6919, where Magic's netlist read 11.575 MHz, 11.993 MHz and 0.6856. f-3dB over the oscillation frequency at tt fell from 1.0025 to 0.9952 on Magic's devices, so every k fitted on the merge sat about 0.7% high.
2. The fixture's next stage held its transconductor's outputs at 0.85 V with ideal sources, so the Miller part of its input capacitance was missing. With its outputs on a stand-in for the next biquad's X node, f-3dB at ff, 1.08 V, 27 C fell from 11.575 to 11.509 MHz, and f-3dB/f_osc at tt from 0.9952 to 0.9922.
3. k came from the trim points at 27 C and the two sign-off corners, but the low end of the spread lies at ff, -40 C (and at ff, 105 C at 1.08 V), where no run was made.

## Fix

- The merge joins the fingers that share every net and parameter as m copies of one finger, with its own w, l and pre_layout=0 and the group's mean junctions, and drops the dummies. `make merge-check` gives f-3dB 11.509 MHz, f0 11.984 MHz and Q 0.6826 on both the merged netlist and Magic's at ff, 1.08 V, 27 C. A test-mode run at tt took 559 s on it against 698 s on the old merge, four runs at a time.
- The next stage's transconductor drives 2.7 kOhm and 2 pF across its outputs, about 1/G and the capacitance of a biquad's X node, with a haygm_cmfb on that node. Biased from its own haygm_bias and a DAC at code 16 instead of the unit diodes, the tm bench's match at tt moved by 0.02% and the run took 20% longer, so the diodes stay.
- `make trim-points` also runs ss and ff at 1.08 and 1.32 V, -40 and 105 C, and `make law-table` fits each supply's k as the middle of every point at that supply. The row test_mode_ff_cold holds the match at ff, 1.08 V, -40 C in every sign-off run.

After the fix (document Test mode at the trim points and the temperature ends, same runs), f-3dB/f_osc spans 0.9578 (ff, -40 C) to 0.9966 (ss, 27 C) at 1.08 V, 0.9755 to 1.0081 at 1.2 V and 0.9742 (ff, -40 C) to 1.0173 (ss, 105 C) at 1.32 V. The refit k is 0.9772, 0.9918 and 0.99575, every point lies within 2.16% of its k, and every match lies within -1.840 to +2.291%. The counts run from 162 to 254, so one count is 0.39 to 0.62%, which the 0.71% left at the worst point still covers. No circuit change was needed.

In the clean-clone CI run of b1c20d7 the row test_mode_ff_cold reads +1.915%, and the test_mode row reads -1.063 to +1.730% at tt, ss and ff.
