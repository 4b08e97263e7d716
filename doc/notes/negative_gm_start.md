# Test-mode oscillation did not start

With a negative-gm tail of three bias units in series (about 3 uA), then of one unit (10 uA), the test-mode oscillation at tt, 1.2 V, 27 C, code 16 decayed from the kick: X fell from 61 to 54 mVpp over 3 us, and the counter saw nothing. Each haygm_ota output has about 20 uS of conductance (5.4% of G, ota_dc bench), so the three cells at X and the reflected loss of Y need about 85 uS of negative conductance, more than a pair at 5 uA a side gives. The tail is now two units with 16 um devices in weak inversion, and the tm bench at tt reports a count of 189 with 431 mVpp at X and 385 mVpp at Y. The swing is above the planned 70 to 140 mVpp at Y because the node losses are above their 1% budget, and it shrinks once they are reduced.
