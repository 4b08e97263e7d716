# Fixed-load current above the tails

The output common modes sat 40 to 72 mV above 0.85 V at tt, 1.2 V, 27 C over codes 0 to 31 (headroom bench, five mismatch samples). The NMOS unit that feeds the vbp diode had 0.68 V across it against 0.40 V at the OTA tails, so each fixed PMOS load unit carried 10.6 uA against 9.8 uA in a tail unit. The CMFB share fell from 20 to 14 uA, and the diode-loaded error amplifier, with a loop gain of only 17 to 22 dB, had to be driven far off balance to absorb it. A cascode copying the OTA input device, with its gate on vref, now holds that unit at the tails' drain voltage, and the bias units were lengthened to 2 um. The headroom bench then reports -12 to +5 mV at tt and -24 to +26 mV over the three corners with mismatch.
