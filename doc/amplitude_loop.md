# Test-mode amplitude loop

measure/amplitude_loop.py generated this file from `make amplitude-loop` on commit a6c2295, the first 9 rows from the command.log of the amplitude bench's run folders under build/amplitude/trim_points/spec/amplitude (trim points) and the last 3 from those under build/amplitude/corners/spec/amplitude (sign-off corners).

| Process | Supply (V) | Temperature (C) | Swing at X (mVpp) | Settling (us) | Overshoot (%) | Ringing (%) | vc ripple (mV) | f_osc shift (%) | Status |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 | 27 | 153.5 | 1.779 | 132.0 | 12.8 | 13.22 | 0.063 | finished |
| tt | 1.2 | 27 | 163.4 | 1.040 | 203.3 | 0.0 | 14.83 | 0.066 | finished |
| tt | 1.32 | 27 | 173.8 | 1.108 | 231.3 | -0.0 | 15.97 | 0.067 | finished |
| ss | 1.08 | 27 | 157.2 | 1.991 | 131.4 | 17.5 | 14.12 | 0.073 | finished |
| ss | 1.2 | 27 | 165.8 | 2.029 | 192.4 | 0.0 | 15.51 | 0.074 | finished |
| ss | 1.32 | 27 | 173.9 | 1.417 | 220.9 | 0.0 | 16.46 | 0.074 | finished |
| ff | 1.08 | 27 | 151.3 | 1.504 | 129.4 | 6.4 | 12.89 | 0.058 | finished |
| ff | 1.2 | 27 | 164.0 | 0.799 | 206.7 | 1.0 | 15.16 | 0.063 | finished |
| ff | 1.32 | 27 | 178.5 | 0.939 | 228.7 | 0.3 | 17.08 | 0.068 | finished |
| tt | 1.2 | 27 | 163.4 | 1.040 | 203.3 | 0.0 | 14.83 | 0.066 | finished |
| ss | 1.08 | -40 | 154.8 | 1.712 | 142.2 | 20.7 | 18.08 | 0.126 | finished |
| ff | 1.32 | 105 | 193.5 | 1.371 | 166.9 | 0.4 | 19.19 | 0.062 | finished |

The swing at X lies between 151.3 mVpp (ff, 1.08 V, 27 C) and 193.5 mVpp (ff, 1.32 V, 105 C), and the loop settles in 0.799 us (ff, 1.2 V, 27 C) to 2.029 us (ss, 1.2 V, 27 C).

The ripple on vc moves the oscillation frequency by at most 0.126% (ss, 1.08 V, -40 C) against the opened loop.
