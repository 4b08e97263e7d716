# Trim reach of the DAC law

With I = Iref (12 + code)/28, the code_sweep bench on the extracted core (C1 1.0 pF, C2 3.0 pF) gave 10.23 MHz at tt and mid code, 7.42 MHz at ss (27.5% slow) and 12.84 MHz at ff. Code 31 at ss reached only 9.60 MHz, so the ss corner could not be trimmed to 10 MHz at all, and ff needed code 5. The ss corner combines slow transistors with wcs resistors and MIM capacitors, so G falls with 1/R(rppd) while C rises.

Three laws were swept at tt, ss and ff. a = 8 gave 9.89 MHz at ss code 31 with tt at 10.2 MHz, and a = 6 gave 10.08 MHz. With C1 and C2 resized for 10.5 MHz at tt (0.94 and 2.88 pF), a = 6 reaches 10.4 MHz at ss code 31 and code 2 at ff gives 7.7 MHz, so both corners trim with room at the ff end. The law is now I = Iref (6 + code)/22: six fixed units, and a core branch of eleven units.

The criterion of two codes from either rail with 3-sigma bias mismatch (2.27% sigma of Iref, about 1.3% of f) is not met at ss: ss with -3.8% needs about 10.4 MHz, which only code 31 gives. A smaller a moves more current to the top codes, where the saturation row at ss, 1.08 V, 105 C, code 31 has no margin left, so a = 6 is the compromise. The code-31 current is 9% above that of the first law.

## After the Q centring

Gate oxide at Y runs against the MIM corner, so the untrimmed spread of f-3dB over the corners has narrowed (design note Q centred on Butterworth). The code_sweep bench at 27 C, where the trim runs (`signoff sim signoff/haygm.toml code_sweep --corner ss,ff --at temp=27`, extracted core, with the CMFB target offset of the saturation note), gives 8.51 MHz at ss and mid code, 10.67 MHz at code 27 and 11.36 MHz at code 31. A bias current 3 sigma low (about 3.9% of f-3dB) makes the 10.175 MHz target need 10.59 MHz of the nominal law, which code 27 gives, four codes from the rail. At ff, 12.55 MHz at mid code, a bias current 3 sigma high needs 9.79 MHz of the nominal law, between codes 8 and 9, and code 0 gives 6.04 MHz. So the criterion of two codes from either rail is now met at both corners with a = 6.
