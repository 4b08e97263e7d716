# Headroom bench operating point at ff, -40 C

The headroom bench stopped with 'timestep too small' at ff, 1.32 V, -40 C, code 31 with the input at its low peak, after the 624u/5u loads and the composite input devices went in. A supply ramp in a transient settles to the expected point (output common mode 0.855 V), so the circuit has one operating point and the failure is the solver's. The bench now sets reltol=1e-4, as the tool notes advise for SG13G2 devices, and reads +203 mV of saturation margin there with the output common mode 4.7 to 5.8 mV above 0.85 V.
