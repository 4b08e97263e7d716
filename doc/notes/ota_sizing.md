# OTA and CMFB sizing

Each side of haygm_ota's input pair is a composite device: XM1 (8u/0.5u) sets the inversion level and carries the Krummenacher source, and XM1C (98u/0.8u) above it shares the gate. XM1C's VGS is about 0.2 V lower than XM1's, so XM1 sits at the edge of saturation and XM1C acts as a cascode that needs no bias line and follows the input. The tails are seven bias units (70 uA at mid code), the fixed loads six weak-inversion units of 104u/5u, and the CMFB share one 26u/1.25u unit. The figures below come from the ota_dc bench at tt, 1.2 V, 27 C, mid code.

| Figure | Value |
|---|---|
| G | 364 uS |
| gm of XM1, gm/Id | 720 uS, 10.0 |
| G ripple over +/-100 mV and +/-200 mV | 1.27%, 4.91% |
| output conductance, differential, per side | 5.34 uS (1.47% of G) |
| output conductance, one output driven | 8.72 uS (2.40% of G) |
| output capacitance | 742 fF |
| input capacitance | 182 fF |

The single-ended figure is higher than the differential one because an output moving alone couples through the loads' gate-drain capacitance into vbp, and at 1 MHz the vbp diode cannot hold the loads' large gate capacitance. The same bench reads 1.32% at 1 kHz and 1.38% at 1 MHz with vbp held by 1 nF. The coupling cancels for a differential signal.

## Output resistance

A plain 0.5 um input device has an intrinsic gain of only 20 to 50 in this kit up to L = 6 um, so its drain alone took 4.4% of G in differential drive (ota_dc at tt, first circuit). The composite device raises it about five times. The loads stay near saturation at ss, 1.08 V, where the output common mode leaves them 0.23 V, so their conductance triples from tt to ss at 105 C. Weak inversion (0.48 uA per square at mid code) keeps PSP's vdss near 0.18 V there, and L = 5 um keeps them near 0.8% of G at tt.

## Degeneration ratio

The Krummenacher cell was first sized at the textbook ratio beta1/beta3 = 6.7 (M1 w=14u l=0.5u ng=4, M3 w=2.09u l=0.5u). The dc sweep in `benches/ota_dc.sp` at mid code gave G/gm1 = 0.34 and a G ripple of 14.6% over +/-200 mV at tt and 23.7% at ss, -40 C, with G rising towards the ends of the range. The PSP input devices at L = 0.5 um compress less than a square-law device, so the textbook ratio over-degenerates them. The ratio was lowered to 4.6 (M1 w=8u, M3 w=1.75u), which gave G = 376 uS, G/gm1 = 0.45 and a ripple of 1.7% at tt and 0.17% at ss, -40 C on the first circuit.

M1 and the triode pair must have the same L and sit in strong inversion, or G stops tracking gm1 over temperature (design note G over temperature with a moderate-inversion input device).

## CMFB error pair

With the error pair at one bias-unit size (w=2u l=1u), the output common mode at node Y was 42.7 mV below 0.85 V at ff, 105 C, code 0 (unit current 4.29 uA). The error comes from the tails, whose VDS follows 0.85 V minus VGS1 while their reference diode sits at VGS. The CMFB must absorb the resulting current error of a few percent of 90 uA, and its loop gain was only 3 to 5 times. Widening the pair to w=6u l=1u moved it closer to weak inversion. The worst case became -25.9 mV at the same point, and the phase margin stayed at 56 degrees or more.
