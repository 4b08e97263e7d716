# Test-mode swing after the losses fell

With the node losses down to about 1.5% of G a cell, the negative-gm pair of two bias units (by then 0.5 of the new unit, about 5 uA) over-cancelled them: the tm bench on the extracted core read 605 mVpp at X at tt, 333 at ss and 731 at ff, and f-3dB over the oscillation frequency spread from 1.052 (ss) to 1.155 (ff), because the large swing compresses G2 and G3. The test-mode error then reached +3.9% at ss and -5.4% at ff against one constant.

The tail is now a quarter of a bias unit (2.5 uA at tt, mid code), with PMOS sources of an eighth of the load unit each. The tm bench then reads 227 mVpp at X at tt, 36.5 at ss (-40 C) and 377 at ff (105 C), and f-3dB over the oscillation frequency 1.0845, 1.0544 and 1.1105. k is set to the mean of the ss and ff figures (1.0825), which leaves the test-mode error at +3.2% (ss), +0.4% (tt) and -2.1% (ff) with the counts 144, 193 and 236.

The swing is not inside the planned 100 to 200 mVpp at any corner but tt. A pair in weak inversion limits at an amplitude of a few n kT/q times its start-up margin, so a smaller swing needs a smaller margin, and at ss, -40 C the quarter-unit tail is already near the start-up threshold (36.5 mVpp). The swing at ss leaves little room for the comparator's offset, which make comparator-offset has not yet checked on this circuit.

## Against the comparator's offset

`make comparator-offset` (document Comparator offset against the test-mode swing) measured the comparator's offset on 20 mismatch samples at ss and at ff: sigma 6.5 mV at ss and 6.0 mV at ff, so |mean| + 3 sigma is 19.9 mV. The test-mode swing at X over the ss samples that finished runs from 4.7 to 83.9 mVpp (36.5 at the nominal ss), so the budget of half the least peak (1.2 mV) misses by far; on ff the least swing is 345.6 mVpp. The counts at ss stay near 140 to 151 wherever a sample's own comparator happens to sit inside its swing, and sample 2 (4.7 mVpp) counts 55. Both remedies are open: a swing that does not shrink at ss (an amplitude set by a resistor that the constant-gm bias tracks, rather than by the start-up margin of a weak-inversion pair) and a comparator with less offset.
