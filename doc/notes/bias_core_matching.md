# Bias core matching and temperature tracking

The bias core's devices of 0.56/0.5 um gave 9.46% sigma of the DAC's mid-code current (bias_dac bench, 20 samples at tt), which through G ~ I^0.55 moved f-3dB by about 5% sigma. Growing W and L together at the same current gave 3.0% at 2.24/2 um, 2.45% at 2.7/3 um, 2.27% at 3.2/3.5 um and 2.16% at 3.6/4 um, and the core is now 3.2/3.5 um. The DAC's PMOS units set the floor near 1.5%: the core at 4.48/4 um still gave 2.09%.

A longer core L trades G's temperature tracking. With the final transconductor the g_temp bench (G at -40 and 105 C against 27 C, mid code, on the real bias) read tt +2.2/-4.1%, ss -0.1/-2.0% and ff +4.1/-5.6% with the first core, and tt -1.6/-1.3%, ss -3.5/+0.5% and ff +0.2/-2.8% with the 3.2/3.5 um core. The cold end at ss and the hot end at ff stay beyond 2%. Their slopes have opposite signs, so no temperature coefficient of the reference resistor cancels both, and the trim target was not offset.
