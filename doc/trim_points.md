# Test mode at the nine trim points

trim/trim_points.py generated this file from `make trim-points`, which ran `signoff sim signoff/haygm.toml tm --corner tt,ss,ff --at vdd=1.08,1.2,1.32 --at temp=27` on commit a6c2295 (with uncommitted changes), each row from the command.log of its run folder PROCESS_temp_27.0_vdd_SUPPLY under build/trim_points/spec/tm. The match is the count's implied f-3dB, with k at the point's supply from trim/law_table.csv, against the ac f-3dB at code 16.

| Process | Supply (V) | Count | X swing (mVpp) | Y swing (mVpp) | f-3dB/f_osc | Match (%) | Status |
|---|---|---|---|---|---|---|---|
| tt | 1.08 | 200 | 149.8 | 110.9 | 0.9913 | 0.014 | finished |
| tt | 1.2 | 207 | 160.4 | 117.3 | 1.0025 | -0.212 | finished |
| tt | 1.32 | 213 | 170.9 | 124.6 | 1.0070 | -0.079 | finished |
| ss | 1.08 | 168 | 154.8 | 115.5 | 1.0053 | -1.676 | finished |
| ss | 1.2 | 175 | 163.5 | 121.2 | 1.0165 | -1.411 | finished |
| ss | 1.32 | 180 | 171.6 | 127.0 | 1.0199 | -1.474 | finished |
| ff | 1.08 | 237 | 147.7 | 107.5 | 0.9763 | 1.673 | finished |
| ff | 1.2 | 246 | 160.2 | 115.4 | 0.9881 | 1.653 | finished |
| ff | 1.32 | 251 | 175.1 | 125.6 | 0.9929 | 1.105 | finished |

Spread of f-3dB/f_osc at each supply (least to greatest): 1.08 V 0.9763 (ff) to 1.0053 (ss); 1.2 V 0.9881 (ff) to 1.0165 (ss); 1.32 V 0.9929 (ff) to 1.0199 (ss).

X swing: least 147.7 mVpp (ff, 1.08 V), greatest 175.1 mVpp (ff, 1.32 V).
