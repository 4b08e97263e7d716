# Start-up slowed by the weak-inversion loads

After the fixed loads became six 104u/5u units each, the startup bench settled in 8.8 us at tt, 13.0 us at ss and 7.4 us at ff (fast supply ramp, limit 5 us). The vbp diode was one unit, so its 10 uA charged the gates of eight 624u/5u loads, and in weak inversion each millivolt of vbp moves every load by about 2% of a unit. The vbp branch now runs four units (XMNP, the input-pair copy XMNB/XMNC and XMP all four times larger), which quarters the settling time constant for 30 uA more supply current. The startup bench then reports 2.3 us at tt and 3.5 us at ss, the power bench 0.825 mW at tt, and the 4-unit average also lowers the mismatch spread of the output common mode from about 7.8 to 4.8 mV sigma (headroom bench, five samples).
