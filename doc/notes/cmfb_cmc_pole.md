# CMFB phase margin after the input-pair change

With the strong-inversion input pair, the 7-unit tails on the 8u/1u bias unit and the CMFB share on one 32u/1.5u unit, the cmfb bench reported 42 deg at ff, 1.32 V, 105 C and 46 deg at tt (loop X in test mode, unity gain near 8 MHz). The smaller output capacitance of the narrower top device raised the loop's unity gain towards the pole at cmc, which carries the gates of six OTA cmc devices and the CMFB diode. The cmc unit is now 26u/1.25u, which moves that pole up with the same current density, and the sense bypass caps grew from 9 um to 14 um squares, which pulls the sense lag towards unity. The cmfb bench then reports 61 deg at tt, 65 at ss and 60 at ff, at a cost of 0.03% of G in output conductance (ota_dc at tt).
