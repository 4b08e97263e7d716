# OTA and CMFB sizing

## Degeneration ratio

The Krummenacher cell was first sized at the textbook ratio beta1/beta3 = 6.7 (M1 w=14u l=0.5u ng=4, M3 w=2.09u l=0.5u). The dc sweep in `benches/ota_dc.sp` at mid code gave G/gm1 = 0.34 and a G ripple of 14.6% over +/-200 mV at tt and 23.7% at ss, -40 C, with G rising towards the ends of the range. The PSP input devices at L = 0.5 um compress less than a square-law device, so the textbook ratio over-degenerates them. The ratio was lowered to 4.6 (M1 w=8u, M3 w=1.75u), which gives G = 376 uS, G/gm1 = 0.45 and a ripple of 1.7% at tt and 0.17% at ss, -40 C.

## CMFB error pair

With the error pair at one bias-unit size (w=2u l=1u), the output common mode at node Y was 42.7 mV below 0.85 V at ff, 105 C, code 0 (unit current 4.29 uA). The error comes from the tails, whose VDS follows 0.85 V minus VGS1 while their reference diode sits at VGS. The CMFB must absorb the resulting current error of a few percent of 90 uA, and its loop gain was only 3 to 5 times. Widening the pair to w=6u l=1u moved it closer to weak inversion. The worst case became -25.9 mV at the same point, and the phase margin stayed at 56 degrees or more.
