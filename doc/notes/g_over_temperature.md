# G over temperature with a moderate-inversion input device

The first composite input pair (XM1 w=10.5u l=0.3u at 2.0 uA per square, triode pair at l=0.5u, beta1/beta3 = 10) let G move +7.1% and -7.8% from its 27 C value between -40 and 105 C at tt, mid code (g_temp deck on the DAC and bias core, against +1.7% and -3.5% for the first circuit). gm1 held within 3%, but G/gm1 fell 12%, because the triode pair's conductance follows VGS1 - VT while a moderate-inversion gm1 does not, and the heavy degeneration passed that straight to G. XM1 is now 8u/0.5u at 4.4 uA per square (gm/Id 10, the first circuit's level) with the triode pair at the same L and beta1/beta3 = 4.6. G/gm1 then moves -1.5% and +2.4% at tt, -1.5% and +2.2% at ss and -1.6% and +2.6% at ff, and with the present bias core G moves +2.1% and -4.0% at tt, -0.2% and -1.9% at ss and +4.1% and -5.6% at ff.
