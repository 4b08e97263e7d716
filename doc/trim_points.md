# Test mode at the nine trim points

trim/trim_points.py generated this file from `make trim-points`, which ran `signoff sim signoff/haygm.toml tm --corner tt,ss,ff --at vdd=1.08,1.2,1.32 --at temp=27` on commit f4e222a (with uncommitted changes), each row from the command.log of its run folder PROCESS_temp_27.0_vdd_SUPPLY under build/trim_points/spec/tm.

| Process | Supply (V) | Count | X swing (mVpp) | Y swing (mVpp) | f-3dB/f_osc | Match (%) | Status |
|---|---|---|---|---|---|---|---|
| tt | 1.08 | 201 | 59.0 | 43.0 | 0.9880 | 0.617 | finished |
| tt | 1.2 | 209 | 227.5 | 165.3 | 1.0018 | -0.079 | finished |
| tt | 1.32 | 214 | 309.1 | 223.6 | 1.0079 | -0.031 | finished |
| ss | 1.08 | 169 | 103.3 | 76.7 | 1.0032 | -0.981 | finished |
| ss | 1.2 | 176 | 239.9 | 176.9 | 1.0159 | -1.684 | finished |
| ss | 1.32 | 181 | 314.8 | 231.4 | 1.0207 | -1.399 | finished |
| ff | 1.08 | 239 | 5.6 | 3.5 | 0.8733 | 2.694 | finished |
| ff | 1.2 | 246 | 214.4 | 153.4 | 0.9863 | 0.879 | finished |
| ff | 1.32 | 253 | 301.6 | 214.6 | 0.9937 | 1.510 | finished |

Spread of f-3dB/f_osc at each supply (least to greatest): 1.08 V 0.8733 (ff) to 1.0032 (ss); 1.2 V 0.9863 (ff) to 1.0159 (ss); 1.32 V 0.9937 (ff) to 1.0207 (ss).

X swing: least 5.6 mVpp (ff, 1.08 V), greatest 314.8 mVpp (ss, 1.32 V).

Rerun at a finer step after 'timestep too small': ff at 1.08 V at 0.25n (finished).
