# Test mode at the trim points and the temperature ends

trim/trim_points.py generated this file from `make trim-points` on commit ea19d1c (with uncommitted changes). That ran `signoff sim signoff/haygm.toml tm --corner tt,ss,ff --at vdd=1.08,1.2,1.32 --at temp=27` for the trim points and `signoff sim signoff/haygm.toml tm --corner ss,ff --at vdd=1.08,1.32 --at temp=-40,105` for the temperature ends. Each row comes from the command.log of its run folder PROCESS_temp_TEMP_vdd_SUPPLY, under build/trim_points/spec/tm for the trim points and under build/trim_ends/spec/tm for the ends. The match is the count's implied f-3dB, with k at the point's supply from trim/law_table.csv, against the ac f-3dB at code 16.

The ends are run because the least and greatest f-3dB/f_osc at a supply can lie at -40 or 105 C rather than at 27 C. `make law-table` fits k at each supply from every finished row at that supply, so you should run it again after this file changes.

| Process | Supply (V) | Temp (C) | Count | X swing (mVpp) | Y swing (mVpp) | f-3dB/f_osc | Match (%) | Status |
|---|---|---|---|---|---|---|---|---|
| tt | 1.08 | 27 | 202 | 150.1 | 109.7 | 0.9804 | -0.190 | finished |
| tt | 1.2 | 27 | 209 | 159.9 | 115.9 | 0.9922 | -0.126 | finished |
| tt | 1.32 | 27 | 215 | 169.9 | 122.8 | 0.9973 | -0.022 | finished |
| ss | 1.08 | 27 | 170 | 154.6 | 114.5 | 0.9966 | -1.751 | finished |
| ss | 1.2 | 27 | 177 | 163.1 | 120.1 | 1.0081 | -1.192 | finished |
| ss | 1.32 | 27 | 181 | 171.0 | 125.7 | 1.0120 | -1.828 | finished |
| ff | 1.08 | 27 | 239 | 147.3 | 106.0 | 0.9631 | 1.365 | finished |
| ff | 1.2 | 27 | 248 | 159.5 | 113.7 | 0.9755 | 1.638 | finished |
| ff | 1.32 | 27 | 254 | 173.6 | 123.3 | 0.9808 | 1.492 | finished |
| ss | 1.08 | -40 | 162 | 152.3 | 111.5 | 0.9885 | -1.063 | finished |
| ss | 1.08 | 105 | 169 | 147.4 | 111.1 | 0.9958 | -1.648 | finished |
| ss | 1.32 | -40 | 174 | 162.9 | 118.8 | 1.0025 | -0.807 | finished |
| ss | 1.32 | 105 | 183 | 179.1 | 132.8 | 1.0173 | -1.840 | finished |
| ff | 1.08 | -40 | 238 | 145.5 | 103.2 | 0.9578 | 1.916 | finished |
| ff | 1.08 | 105 | 224 | 133.1 | 97.5 | 0.9579 | 1.809 | finished |
| ff | 1.32 | -40 | 253 | 160.1 | 112.8 | 0.9742 | 2.291 | finished |
| ff | 1.32 | 105 | 247 | 188.0 | 134.5 | 0.9803 | 1.731 | finished |

Spread of f-3dB/f_osc at each supply (least to greatest): 1.08 V 0.9578 (ff, -40 C) to 0.9966 (ss, 27 C); 1.2 V 0.9755 (ff, 27 C) to 1.0081 (ss, 27 C); 1.32 V 0.9742 (ff, -40 C) to 1.0173 (ss, 105 C).

Greatest distance of f-3dB/f_osc from k at its supply, with k from trim/law_table.csv: 1.08 V 1.99% (ss, 27 C, k 0.9772); 1.2 V 1.64% (ff, 27 C, k 0.9918); 1.32 V 2.16% (ss, 105 C, k 0.9958).

X swing: least 133.1 mVpp (ff, 1.08 V, 105 C), greatest 188.0 mVpp (ff, 1.32 V, 105 C).
