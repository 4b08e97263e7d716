# Test-mode swing after the losses fell

With the node losses down to about 1.5% of G a cell, the negative-gm pair of two bias units (by then 0.5 of the new unit, about 5 uA) over-cancelled them: the tm bench on the extracted core read 605 mVpp at X at tt, 333 at ss and 731 at ff, and f-3dB over the oscillation frequency spread from 1.052 (ss) to 1.155 (ff), because the large swing compresses G2 and G3. The test-mode error then reached +3.9% at ss and -5.4% at ff against one constant.

The tail is now a quarter of a bias unit (2.5 uA at tt, mid code), with PMOS sources of an eighth of the load unit each. The tm bench then reads 227 mVpp at X at tt, 36.5 at ss (-40 C) and 377 at ff (105 C), and f-3dB over the oscillation frequency 1.0845, 1.0544 and 1.1105. k is set to the mean of the ss and ff figures (1.0825), which leaves the test-mode error at +3.2% (ss), +0.4% (tt) and -2.1% (ff) with the counts 144, 193 and 236.

The swing is not inside the planned 100 to 200 mVpp at any corner but tt. A pair in weak inversion limits at an amplitude of a few n kT/q times its start-up margin, so a smaller swing needs a smaller margin, and at ss, -40 C the quarter-unit tail is already near the start-up threshold (36.5 mVpp). The swing at ss leaves little room for the comparator's offset, which make comparator-offset has not yet checked on this circuit.
