# Trim of the model over the grid

The trim runs once at 27 C at each process and supply corner, and the part then keeps its code from -40 to 105 C. The transistor benches show that only at tt, ss and ff at their own supply and temperature. Here the Verilog-A model carries the trim over the whole grid of 3 process corners, 3 supplies and 3 temperatures, with 20 mismatch draws at each process and supply. A part is one process, supply and draw. Its count is the number of sign changes of V(xp) - V(xn) in the model's test mode at code 16 and 27 C, from 3 us to 13 us after tm rises. The trim procedure (trim/haygm_trim.py with the committed law table) picks the code from that count, and the model's ac at that code gives f-3dB at -40, 27 and 105 C. The error is f-3dB against 10 MHz, and the limit is +/-7%.

A part is trimmed from its count even when its test mode fails the model's own oscillation test (at least 100 sign changes, 10 mVpp at X over the last microsecond and a swing that no longer decays). Such a part is listed as a failure, because a swing under 10 mVpp peaks below 5 mV, under the comparator's offset sigma of 6.5 mV at ss (document Comparator offset against the test-mode swing), so a tester need not read the count that the sign changes give.

## How it was run

`make model-grid` on commit 2d27bcb ran every step below, 29.3 CPU-minutes and 14.2 minutes of wall time with -j 2, and left its runs in build/model_records/grid.

Every model parameter at a grid point comes from the model bench's block runs at that process, supply and temperature, on the merged extraction of the drawn core. The block runs are made at code 16 for the count, and again at each code that a part picked, so no parameter is scaled from another code. Y is loaded with the next stage's capacitance that the same block run read.

| Step | Command | Wall (s) | Exit |
|---|---|---|---|
| 1 | `signoff sim signoff/haygm.toml model --corner tt,ss,ff --out build/model_records/grid/blocks_code16 -j 2 --at vdd=1.08,1.2,1.32 --at temp=-40,27,105` | 107 | 1 |
| 2 | `signoff sim signoff/haygm.toml model --corner tt --out build/model_records/grid/mismatch -j 2 --samples 20 --seed 1` | 84 | 0 |
| 3 | `signoff sim signoff/haygm.toml ota_dc --corner tt --samples 20 --schematic --out build/model_records/grid/ota_dc -j 1` | 6 | 0 |
| 4 | `HAYGM_MODEL_CODE=C signoff sim signoff/haygm.toml model --corner P --out build/model_records/grid/blocks/P_V_codeC -j 1 --at vdd=V --at temp=-40,27,105`, 37 calls, 2 at a time, for the codes below | 1092 in all | 14 of 37 non-zero |

| Process | Supply | Codes of the block runs |
|---|---|---|
| tt | 1.08 V | 15, 16, 17, 18 |
| tt | 1.20 V | 14, 15, 16, 17 |
| tt | 1.32 V | 13, 14, 15, 16 |
| ss | 1.08 V | 16, 22, 23, 24, 25, 26, 27 |
| ss | 1.20 V | 16, 20, 21, 22, 23, 24, 25 |
| ss | 1.32 V | 16, 19, 20, 21, 22, 23 |
| ff | 1.08 V | 9, 10, 11, 12, 16 |
| ff | 1.20 V | 8, 9, 10, 11, 16 |
| ff | 1.32 V | 8, 9, 10, 16 |

## Mismatch draws

Step 2 gives 20 transistor-mismatch draws of the whole parameter set at tt, 1.2 V, 27 C, code 16 (runs tt_sample_N against the nominal run tt of the same call). Draw N applies the change of its sample from that nominal run to the parameters at every grid point. Every parameter is multiplied by one plus its relative change, except g3 and cx_tm, which may take either sign and get the change added. G takes its relative change at the part's own code from the sample's G at every code. Draw 0 is the nominal part.

The four cells of a filter mismatch independently, and only their G matching sets Q, which one shared g cannot show. Each draw therefore also scales G1 to G4 by its own factors m1 to m4, drawn from a normal distribution with a sigma of 1.2% (numpy default_rng, seed 1). That sigma is the cell's local G mismatch, taken as the sigma of G/gm1 over 20 samples of the ota_dc bench on the schematic at tt. Step 3 ran that bench again and read 1.19% for G/gm1 and 1.99% for G. G itself spreads more in that bench because its bias diodes mismatch too, and they are the bench's, not the cell's. Note that the sample's g already holds the local mismatch of the one cell of its block run, so the factors count that part twice.

| Parameter | Draw N applies | Sigma over the draws |
|---|---|---|
| g | times (1 + relative change) | 2.425% |
| g3 | plus the change | 1.359e-05 (11.8% of tt) |
| tau | times (1 + relative change) | 1.678% |
| gout | times (1 + relative change) | 4.129% |
| gout_cm | times (1 + relative change) | 2.693% |
| cin | times (1 + relative change) | 0.413% |
| c1 | times (1 + relative change) | 0.055% |
| cgx | times (1 + relative change) | 0.208% |
| cx_tm | plus the change | 3.808e-15 (12.3% of tt) |
| c2 | times (1 + relative change) | 0.038% |
| cgy | times (1 + relative change) | 0.057% |
| rsense | times (1 + relative change) | 0.074% |
| rin | times (1 + relative change) | 0.217% |
| acm | times (1 + relative change) | 3.647% |
| gneg | times (1 + relative change) | 1.218% |
| ilim | times (1 + relative change) | 1.237% |
| qkick | times (1 + relative change) | 0.117% |
| vswitch | times (1 + relative change) | 0.000% |
| m1 to m4 | drawn factor | 1.2% |

## Results

189 of 189 parts picked a code, and 26 of them from a test mode that fails the oscillation test. The worst trimmed error over all parts is +8.17% at ss, 1.32 V, 105 C, draw 8. Over the parts whose test mode oscillates it is +8.17% at ss, 1.32 V, 105 C, draw 8, and over the nominal parts (draw 0) it is +4.81% at ss, 1.20 V, 105 C, draw 0. 61 failures are listed below.

The model's own k is f-3dB at code 16 and 27 C over count times 50 kHz, for draw 0. The law table holds k = 0.9968, so a model k above it trims the part high.

| Process | Supply | Count, draw 0 | Code, draw 0 | k, draw 0 | Parts with a code | Codes | Test modes failing | Worst error at -40 C (%) | at 27 C (%) | at 105 C (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 V | 201 | 17 | 0.9877 | 21 of 21 | 15 to 18 | 5 | -4.35 | +3.33 | -6.81 |
| tt | 1.20 V | 209 | 15 | 0.9991 | 21 of 21 | 14 to 17 | 0 | -2.82 | +4.51 | +4.03 |
| tt | 1.32 V | 214 | 14 | 1.0062 | 21 of 21 | 13 to 16 | 0 | +2.86 | +6.16 | +5.61 |
| ss | 1.08 V | 170 | 25 | 0.9988 | 21 of 21 | 22 to 27 | 0 | -3.59 | +4.90 | -5.12 |
| ss | 1.20 V | 176 | 23 | 1.0154 | 21 of 21 | 20 to 25 | 0 | -2.83 | +6.88 | +7.07 |
| ss | 1.32 V | 181 | 21 | 1.0200 | 21 of 21 | 19 to 23 | 0 | +3.23 | +7.76 | +8.17 |
| ff | 1.08 V | 239 | 11 | 0.9662 | 21 of 21 | 9 to 12 | 21 | -4.22 | +3.23 | -7.68 |
| ff | 1.20 V | 248 | 10 | 0.9814 | 21 of 21 | 8 to 11 | 0 | -3.45 | +4.42 | +3.03 |
| ff | 1.32 V | 252 | 9 | 0.9948 | 21 of 21 | 8 to 10 | 0 | +4.29 | +6.38 | +4.90 |

## Failures

Each row is a failure of the grid, not a skipped case. A model bench row is a block run that exited non-zero. Its parameters are kept when the bench had written them before it stopped, which it does before its own comparison runs. A trim row is the trim procedure's refusal.

| Where | Step | Reason |
|---|---|---|
| tt, 1.08 V, 27 C, code 17 | model bench | the model's test mode does not oscillate: X swings 7.04 mVpp at the end (parameters kept) |
| tt, 1.08 V, 27 C, code 18 | model bench | the model's test mode does not oscillate: X swings 1.63 mVpp at the end (parameters kept) |
| tt, 1.08 V, 105 C, code 15 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| tt, 1.08 V, 105 C, code 16 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| tt, 1.08 V, 105 C, code 17 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| tt, 1.08 V, 105 C, code 18 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 27 C, code 22 | model bench | the model's test mode does not oscillate: X swings 2.09 mVpp at the end (parameters kept) |
| ss, 1.08 V, 27 C, code 23 | model bench | the model's test mode does not oscillate: X swings 0.62 mVpp at the end (parameters kept) |
| ss, 1.08 V, 27 C, code 24 | model bench | the model's test mode does not oscillate: X swings 0.17 mVpp at the end (parameters kept) |
| ss, 1.08 V, 27 C, code 25 | model bench | the model's test mode does not oscillate: X swings 0.04 mVpp at the end (parameters kept) |
| ss, 1.08 V, 27 C, code 26 | model bench | the model's test mode does not oscillate: X swings 0.01 mVpp at the end (parameters kept) |
| ss, 1.08 V, 27 C, code 27 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 105 C, code 16 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 105 C, code 22 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 105 C, code 23 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 105 C, code 24 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 105 C, code 25 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 105 C, code 26 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 105 C, code 27 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.20 V, -40 C, code 21 | model bench | ngspice failed on ac.sp (exit 1); see build/model_records/grid/blocks/ss_1.2_code21/spec/model/ss_temp_-40.0_vdd_1.2/ac.log (parameters kept) |
| ff, 1.08 V, 27 C, code 16 | model bench | the model's test mode does not oscillate: X swings 0.13 mVpp at the end (parameters kept) |
| ff, 1.08 V, 105 C, code 9 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ff, 1.08 V, 105 C, code 10 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ff, 1.08 V, 105 C, code 11 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ff, 1.08 V, 105 C, code 12 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ff, 1.08 V, 105 C, code 16 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| tt, 1.08 V, draw 2 | test mode | the model's test mode does not oscillate: X swings 1.04 mVpp at the end |
| tt, 1.08 V, draw 6 | test mode | the model's test mode does not oscillate: X swings 7.98 mVpp at the end |
| tt, 1.08 V, draw 13 | test mode | the model's test mode does not oscillate: X swings 4.83 mVpp at the end |
| tt, 1.08 V, draw 18 | test mode | the model's test mode does not oscillate: X swings 8.09 mVpp at the end |
| tt, 1.08 V, draw 20 | test mode | the model's test mode does not oscillate: X swings 6.81 mVpp at the end |
| ss, 1.20 V, draw 1 | ac at 105 C | trimmed f-3dB error +7.07% beyond +/-7% |
| ss, 1.32 V, draw 8 | ac at 27 C | trimmed f-3dB error +7.76% beyond +/-7% |
| ss, 1.32 V, draw 8 | ac at 105 C | trimmed f-3dB error +8.17% beyond +/-7% |
| ss, 1.32 V, draw 13 | ac at 27 C | trimmed f-3dB error +7.24% beyond +/-7% |
| ss, 1.32 V, draw 13 | ac at 105 C | trimmed f-3dB error +7.63% beyond +/-7% |
| ss, 1.32 V, draw 14 | ac at 27 C | trimmed f-3dB error +7.33% beyond +/-7% |
| ss, 1.32 V, draw 14 | ac at 105 C | trimmed f-3dB error +7.37% beyond +/-7% |
| ff, 1.08 V, draw 0 | test mode | the model's test mode does not oscillate: X swings 0.13 mVpp at the end |
| ff, 1.08 V, draw 1 | test mode | the model's test mode does not oscillate: X swings 0.09 mVpp at the end |
| ff, 1.08 V, draw 2 | test mode | the model's test mode does not oscillate: X swings 0.00 mVpp at the end |
| ff, 1.08 V, draw 3 | test mode | the model's test mode does not oscillate: X swings 0.04 mVpp at the end |
| ff, 1.08 V, draw 4 | test mode | the model's test mode does not oscillate: X swings 0.38 mVpp at the end |
| ff, 1.08 V, draw 4 | ac at 105 C | trimmed f-3dB error -7.68% beyond +/-7% |
| ff, 1.08 V, draw 5 | test mode | the model's test mode does not oscillate: X swings 0.10 mVpp at the end |
| ff, 1.08 V, draw 6 | test mode | the model's test mode does not oscillate: X swings 0.02 mVpp at the end |
| ff, 1.08 V, draw 7 | test mode | the model's test mode does not oscillate: X swings 0.43 mVpp at the end |
| ff, 1.08 V, draw 8 | test mode | the model's test mode does not oscillate: X swings 0.04 mVpp at the end |
| ff, 1.08 V, draw 9 | test mode | the model's test mode does not oscillate: X swings 0.25 mVpp at the end |
| ff, 1.08 V, draw 9 | ac at 105 C | trimmed f-3dB error -7.06% beyond +/-7% |
| ff, 1.08 V, draw 10 | test mode | the model's test mode does not oscillate: X swings 0.04 mVpp at the end |
| ff, 1.08 V, draw 11 | test mode | the model's test mode does not oscillate: X swings 0.07 mVpp at the end |
| ff, 1.08 V, draw 12 | test mode | the model's test mode does not oscillate: X swings 0.12 mVpp at the end |
| ff, 1.08 V, draw 13 | test mode | the model's test mode does not oscillate: X swings 0.01 mVpp at the end |
| ff, 1.08 V, draw 14 | test mode | the model's test mode does not oscillate: X swings 0.91 mVpp at the end |
| ff, 1.08 V, draw 15 | test mode | the model's test mode does not oscillate: X swings 0.11 mVpp at the end |
| ff, 1.08 V, draw 16 | test mode | the model's test mode does not oscillate: X swings 0.04 mVpp at the end |
| ff, 1.08 V, draw 17 | test mode | the model's test mode does not oscillate: X swings 0.21 mVpp at the end |
| ff, 1.08 V, draw 18 | test mode | the model's test mode does not oscillate: X swings 0.02 mVpp at the end |
| ff, 1.08 V, draw 19 | test mode | the model's test mode does not oscillate: X swings 0.95 mVpp at the end |
| ff, 1.08 V, draw 20 | test mode | the model's test mode does not oscillate: X swings 0.01 mVpp at the end |

## Model against transistors

The block runs also run the model and the transistor filter's ac at their code (model bench, model_f3db_mhz and ac_f3db_mhz, extracted core). Where a bench stopped before it printed, both are read from the ac files it left. The first table gives the nominal part's trimmed error from the model of this page (loaded by capacitors, without the kit) and from the transistors at the same code. The second gives the model bench's own agreement (model over transistors, less one) at code 16 over the whole grid.

| Process | Supply | Temperature (C) | Code | Model (%) | Transistors (%) |
|---|---|---|---|---|---|
| tt | 1.08 V | -40 | 17 | -1.00 | -1.08 |
| tt | 1.08 V | 27 | 17 | +1.62 | +1.83 |
| tt | 1.08 V | 105 | 17 | -3.67 | -2.07 |
| tt | 1.20 V | -40 | 15 | -1.55 | -1.61 |
| tt | 1.20 V | 27 | 15 | +1.72 | +1.71 |
| tt | 1.20 V | 105 | 15 | +1.14 | +1.16 |
| tt | 1.32 V | -40 | 14 | -1.06 | -1.01 |
| tt | 1.32 V | 27 | 14 | +2.04 | +2.11 |
| tt | 1.32 V | 105 | 14 | +1.55 | +1.61 |
| ss | 1.08 V | -40 | 25 | -0.96 | -1.03 |
| ss | 1.08 V | 27 | 25 | +2.66 | +3.00 |
| ss | 1.08 V | 105 | 25 | -3.07 | -0.56 |
| ss | 1.20 V | -40 | 23 | +0.35 | +0.29 |
| ss | 1.20 V | 27 | 23 | +4.73 | +4.73 |
| ss | 1.20 V | 105 | 23 | +4.81 | +4.88 |
| ss | 1.32 V | -40 | 21 | -0.23 | -0.18 |
| ss | 1.32 V | 27 | 21 | +3.96 | +4.03 |
| ss | 1.32 V | 105 | 21 | +4.25 | +4.32 |
| ff | 1.08 V | -40 | 11 | -0.38 | -0.45 |
| ff | 1.08 V | 27 | 11 | +1.14 | +1.30 |
| ff | 1.08 V | 105 | 11 | -4.08 | -3.04 |
| ff | 1.20 V | -40 | 10 | +0.49 | +0.48 |
| ff | 1.20 V | 27 | 10 | +2.50 | +2.53 |
| ff | 1.20 V | 105 | 10 | +1.00 | +1.06 |
| ff | 1.32 V | -40 | 9 | -0.15 | -0.06 |
| ff | 1.32 V | 27 | 9 | +1.75 | +1.85 |
| ff | 1.32 V | 105 | 9 | +0.43 | +0.54 |

The model's trimmed error of the nominal part differs from the transistors' by at most 2.51 percentage points, at ss, 1.08 V, 105 C. Where they differ, the transistors decide.

| Process | Supply | Model against transistors at -40 C (%) | at 27 C (%) | at 105 C (%) |
|---|---|---|---|---|
| tt | 1.08 V | +0.09 | -0.19 | -1.40 |
| tt | 1.20 V | +0.05 | +0.01 | -0.03 |
| tt | 1.32 V | -0.04 | -0.06 | -0.05 |
| ss | 1.08 V | +0.14 | -0.08 | -1.03 |
| ss | 1.20 V | +0.06 | +0.01 | -0.02 |
| ss | 1.32 V | -0.05 | -0.07 | -0.07 |
| ff | 1.08 V | +0.02 | -0.34 | -2.08 |
| ff | 1.20 V | +0.03 | -0.02 | -0.06 |
| ff | 1.32 V | -0.05 | -0.07 | -0.07 |

An empty cell is a run whose transistor ac stopped (see Failures).

## Every part

The X swing is V(xp) - V(xn) peak to peak over the last microsecond of the test-mode run.

| Process | Supply | Draw | m1 m2 m3 m4 | Count | X swing (mVpp) | Code | Error at -40 C (%) | at 27 C (%) | at 105 C (%) | Worst (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 201 | 22.62 | 17 | -1.00 | +1.62 | -3.67 | -3.67 |
| tt | 1.08 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 206 | 19.70 | 16 | +0.54 | +3.33 | -1.64 | +3.33 |
| tt | 1.08 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 211 | 1.04 | 15 | -2.52 | +0.47 | -3.98 | -3.98 |
| tt | 1.08 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 207 | 11.47 | 15 | -4.31 | -1.39 | -5.52 | -5.52 |
| tt | 1.08 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 197 | 34.79 | 17 | -4.35 | -1.80 | -6.81 | -6.81 |
| tt | 1.08 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 202 | 18.92 | 16 | -4.07 | -1.32 | -5.93 | -5.93 |
| tt | 1.08 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 205 | 7.98 | 16 | -2.87 | -0.03 | -4.82 | -4.82 |
| tt | 1.08 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 195 | 36.09 | 18 | -2.44 | +0.06 | -5.57 | -5.57 |
| tt | 1.08 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 208 | 11.39 | 15 | -1.11 | +1.86 | -2.59 | -2.59 |
| tt | 1.08 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 197 | 28.98 | 17 | -2.62 | +0.04 | -5.19 | -5.19 |
| tt | 1.08 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 201 | 11.76 | 17 | -2.27 | +0.38 | -4.89 | -4.89 |
| tt | 1.08 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 202 | 15.66 | 16 | -3.15 | -0.34 | -5.11 | -5.11 |
| tt | 1.08 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 201 | 21.59 | 17 | -0.43 | +2.15 | -3.21 | -3.21 |
| tt | 1.08 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 209 | 4.83 | 15 | -0.89 | +2.06 | -2.43 | -2.43 |
| tt | 1.08 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 197 | 44.61 | 17 | -1.89 | +0.76 | -4.48 | -4.48 |
| tt | 1.08 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 199 | 20.49 | 17 | -2.50 | +0.17 | -5.06 | -5.06 |
| tt | 1.08 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 202 | 12.34 | 16 | -2.57 | +0.25 | -4.61 | -4.61 |
| tt | 1.08 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 201 | 26.86 | 17 | -2.30 | +0.39 | -4.76 | -4.76 |
| tt | 1.08 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 207 | 8.09 | 15 | -1.70 | +1.29 | -3.12 | -3.12 |
| tt | 1.08 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 193 | 45.72 | 18 | -3.28 | -0.84 | -6.40 | -6.40 |
| tt | 1.08 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 208 | 6.81 | 15 | -4.02 | -1.09 | -5.32 | -5.32 |
| tt | 1.20 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 209 | 226.84 | 15 | -1.55 | +1.72 | +1.14 | +1.72 |
| tt | 1.20 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 213 | 226.37 | 14 | -0.50 | +2.88 | +2.43 | +2.88 |
| tt | 1.20 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 218 | 205.04 | 14 | -0.60 | +2.79 | +2.32 | +2.79 |
| tt | 1.20 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 214 | 221.78 | 14 | -2.51 | +0.92 | +0.52 | -2.51 |
| tt | 1.20 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 204 | 231.28 | 16 | -2.29 | +0.87 | +0.15 | -2.29 |
| tt | 1.20 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 208 | 225.70 | 15 | -1.51 | +1.77 | +1.19 | +1.77 |
| tt | 1.20 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 211 | 217.75 | 15 | -0.87 | +2.39 | +1.78 | +2.39 |
| tt | 1.20 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 202 | 231.36 | 16 | -2.67 | +0.50 | -0.25 | -2.67 |
| tt | 1.20 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 216 | 221.89 | 14 | +0.78 | +4.24 | +3.78 | +4.24 |
| tt | 1.20 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 204 | 227.81 | 16 | -0.40 | +2.71 | +1.93 | +2.71 |
| tt | 1.20 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 209 | 220.64 | 15 | -2.40 | +0.89 | +0.31 | -2.40 |
| tt | 1.20 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 208 | 223.57 | 15 | -0.72 | +2.54 | +1.93 | +2.54 |
| tt | 1.20 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 208 | 226.41 | 15 | -0.36 | +2.89 | +2.29 | +2.89 |
| tt | 1.20 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 217 | 215.66 | 14 | +1.03 | +4.51 | +4.03 | +4.51 |
| tt | 1.20 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 204 | 236.04 | 16 | +0.27 | +3.40 | +2.62 | +3.40 |
| tt | 1.20 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 206 | 225.56 | 16 | -0.42 | +2.69 | +1.92 | +2.69 |
| tt | 1.20 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 209 | 221.45 | 15 | -0.94 | +2.31 | +1.69 | +2.31 |
| tt | 1.20 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 208 | 229.21 | 15 | -2.82 | +0.49 | -0.06 | -2.82 |
| tt | 1.20 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 214 | 218.82 | 14 | +0.23 | +3.64 | +3.19 | +3.64 |
| tt | 1.20 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 200 | 234.85 | 17 | -1.01 | +1.99 | +1.08 | +1.99 |
| tt | 1.20 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 215 | 218.13 | 14 | -2.16 | +1.26 | +0.84 | -2.16 |
| tt | 1.32 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 214 | 310.45 | 14 | -1.06 | +2.04 | +1.55 | +2.04 |
| tt | 1.32 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 218 | 310.54 | 14 | +2.86 | +6.16 | +5.61 | +6.16 |
| tt | 1.32 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 224 | 288.45 | 13 | -0.21 | +3.00 | +2.63 | +3.00 |
| tt | 1.32 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 219 | 306.08 | 13 | -2.14 | +1.13 | +0.82 | -2.14 |
| tt | 1.32 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 209 | 314.10 | 15 | -1.73 | +1.26 | +0.63 | -1.73 |
| tt | 1.32 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 214 | 309.51 | 14 | -1.00 | +2.11 | +1.63 | +2.11 |
| tt | 1.32 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 217 | 300.94 | 14 | -0.43 | +2.65 | +2.14 | +2.65 |
| tt | 1.32 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 208 | 314.03 | 15 | -2.20 | +0.80 | +0.18 | -2.20 |
| tt | 1.32 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 221 | 306.41 | 13 | +0.96 | +4.26 | +3.89 | +4.26 |
| tt | 1.32 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 209 | 310.01 | 15 | -0.71 | +2.23 | +1.56 | +2.23 |
| tt | 1.32 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 214 | 303.84 | 14 | -1.79 | +1.33 | +0.84 | -1.79 |
| tt | 1.32 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 213 | 307.11 | 14 | -0.19 | +2.89 | +2.37 | +2.89 |
| tt | 1.32 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 214 | 309.96 | 14 | +0.16 | +3.25 | +2.74 | +3.25 |
| tt | 1.32 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 222 | 299.82 | 13 | +1.41 | +4.75 | +4.37 | +4.75 |
| tt | 1.32 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 208 | 319.54 | 15 | +0.87 | +3.88 | +3.20 | +3.88 |
| tt | 1.32 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 212 | 308.84 | 15 | +0.22 | +3.18 | +2.51 | +3.18 |
| tt | 1.32 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 215 | 305.01 | 14 | -0.38 | +2.69 | +2.17 | +2.69 |
| tt | 1.32 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 213 | 313.18 | 14 | -2.45 | +0.70 | +0.24 | -2.45 |
| tt | 1.32 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 219 | 302.73 | 13 | +0.49 | +3.75 | +3.39 | +3.75 |
| tt | 1.32 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 204 | 317.23 | 16 | -0.28 | +2.53 | +1.74 | +2.53 |
| tt | 1.32 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 221 | 302.39 | 13 | -1.85 | +1.40 | +1.08 | -1.85 |
| ss | 1.08 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 170 | 83.95 | 25 | -0.96 | +2.66 | -3.07 | -3.07 |
| ss | 1.08 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 173 | 82.30 | 24 | +0.88 | +4.72 | -0.80 | +4.72 |
| ss | 1.08 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 178 | 46.59 | 22 | -3.59 | +0.45 | -4.08 | -4.08 |
| ss | 1.08 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 174 | 74.60 | 23 | -3.22 | +0.72 | -4.08 | -4.08 |
| ss | 1.08 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 166 | 91.95 | 26 | -2.45 | +1.04 | -4.93 | -4.93 |
| ss | 1.08 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 170 | 81.41 | 25 | -1.71 | +1.90 | -3.79 | -3.79 |
| ss | 1.08 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 172 | 70.58 | 24 | -2.30 | +1.47 | -3.82 | -3.82 |
| ss | 1.08 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 165 | 92.43 | 26 | -2.63 | +0.85 | -5.12 | -5.12 |
| ss | 1.08 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 175 | 73.97 | 23 | +0.87 | +4.90 | -0.13 | +4.90 |
| ss | 1.08 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 166 | 88.21 | 26 | -0.81 | +2.63 | -3.55 | -3.55 |
| ss | 1.08 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 170 | 75.34 | 25 | -2.05 | +1.56 | -4.13 | -4.13 |
| ss | 1.08 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 170 | 78.87 | 25 | -0.53 | +3.06 | -2.78 | +3.06 |
| ss | 1.08 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 170 | 83.42 | 25 | -0.17 | +3.43 | -2.39 | +3.43 |
| ss | 1.08 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 176 | 64.59 | 23 | +0.26 | +4.19 | -0.90 | +4.19 |
| ss | 1.08 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 165 | 96.98 | 26 | +0.28 | +3.75 | -2.48 | +3.75 |
| ss | 1.08 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 168 | 82.54 | 25 | -2.27 | +1.35 | -4.29 | -4.29 |
| ss | 1.08 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 171 | 75.62 | 24 | -1.87 | +1.88 | -3.48 | -3.48 |
| ss | 1.08 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 169 | 86.48 | 25 | -2.13 | +1.52 | -4.04 | -4.04 |
| ss | 1.08 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 174 | 70.78 | 23 | -1.04 | +2.88 | -2.11 | +2.88 |
| ss | 1.08 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 163 | 97.86 | 27 | -1.60 | +1.72 | -4.71 | -4.71 |
| ss | 1.08 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 175 | 68.63 | 23 | -2.72 | +1.20 | -3.67 | -3.67 |
| ss | 1.20 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 176 | 237.19 | 23 | +0.35 | +4.73 | +4.81 | +4.81 |
| ss | 1.20 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 180 | 236.88 | 22 | +2.24 | +6.88 | +7.07 | +7.07 |
| ss | 1.20 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 185 | 217.28 | 20 | -2.83 | +1.78 | +2.24 | -2.83 |
| ss | 1.20 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 181 | 232.17 | 21 | -2.25 | +2.29 | +2.64 | +2.64 |
| ss | 1.20 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 172 | 242.04 | 24 | -0.97 | +3.24 | +3.19 | +3.24 |
| ss | 1.20 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 176 | 236.10 | 23 | -0.12 | +4.22 | +4.30 | +4.30 |
| ss | 1.20 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 178 | 228.97 | 22 | -0.92 | +3.51 | +3.72 | +3.72 |
| ss | 1.20 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 171 | 241.98 | 24 | -1.16 | +3.05 | +3.00 | +3.05 |
| ss | 1.20 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 182 | 231.82 | 21 | +1.73 | +6.48 | +6.82 | +6.82 |
| ss | 1.20 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 172 | 238.63 | 24 | +0.66 | +4.95 | +4.89 | +4.95 |
| ss | 1.20 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 176 | 231.68 | 23 | -0.88 | +3.44 | +3.50 | +3.50 |
| ss | 1.20 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 176 | 234.25 | 23 | +0.58 | +4.98 | +5.05 | +5.05 |
| ss | 1.20 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 176 | 236.90 | 23 | +0.85 | +5.29 | +5.37 | +5.37 |
| ss | 1.20 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 183 | 226.72 | 21 | +1.24 | +5.97 | +6.29 | +6.29 |
| ss | 1.20 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 171 | 245.93 | 24 | +1.65 | +6.07 | +6.02 | +6.07 |
| ss | 1.20 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 174 | 236.09 | 23 | -1.16 | +3.16 | +3.24 | +3.24 |
| ss | 1.20 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 177 | 232.11 | 23 | +1.10 | +5.57 | +5.63 | +5.63 |
| ss | 1.20 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 175 | 239.17 | 23 | -0.99 | +3.34 | +3.45 | +3.45 |
| ss | 1.20 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 181 | 229.79 | 21 | -0.13 | +4.43 | +4.78 | +4.78 |
| ss | 1.20 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 168 | 245.36 | 25 | -0.02 | +4.08 | +3.91 | +4.08 |
| ss | 1.20 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 182 | 228.96 | 21 | -1.73 | +2.81 | +3.16 | +3.16 |
| ss | 1.32 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 181 | 312.72 | 21 | -0.23 | +3.96 | +4.25 | +4.25 |
| ss | 1.32 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 185 | 312.95 | 20 | +1.56 | +6.05 | +6.43 | +6.43 |
| ss | 1.32 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 189 | 292.69 | 19 | -1.40 | +3.00 | +3.53 | +3.53 |
| ss | 1.32 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 185 | 308.23 | 20 | -0.77 | +3.53 | +3.96 | +3.96 |
| ss | 1.32 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 177 | 317.05 | 23 | +0.78 | +4.84 | +4.89 | +4.89 |
| ss | 1.32 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 181 | 311.77 | 21 | -0.68 | +3.51 | +3.80 | +3.80 |
| ss | 1.32 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 184 | 304.19 | 21 | +0.72 | +5.00 | +5.29 | +5.29 |
| ss | 1.32 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 175 | 316.83 | 23 | +0.30 | +4.30 | +4.35 | +4.35 |
| ss | 1.32 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 187 | 307.94 | 20 | +3.23 | +7.76 | +8.17 | +8.17 |
| ss | 1.32 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 177 | 313.06 | 23 | +2.55 | +6.72 | +6.75 | +6.75 |
| ss | 1.32 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 181 | 306.93 | 21 | -1.45 | +2.73 | +3.00 | +3.00 |
| ss | 1.32 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 181 | 309.74 | 21 | +0.16 | +4.37 | +4.65 | +4.65 |
| ss | 1.32 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 181 | 312.41 | 21 | +0.32 | +4.55 | +4.84 | +4.84 |
| ss | 1.32 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 188 | 302.70 | 20 | +2.73 | +7.24 | +7.63 | +7.63 |
| ss | 1.32 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 176 | 321.38 | 23 | +3.14 | +7.33 | +7.37 | +7.37 |
| ss | 1.32 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 179 | 311.37 | 22 | +0.37 | +4.49 | +4.65 | +4.65 |
| ss | 1.32 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 182 | 307.57 | 21 | +0.61 | +4.87 | +5.15 | +5.15 |
| ss | 1.32 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 180 | 314.94 | 22 | +0.56 | +4.72 | +4.90 | +4.90 |
| ss | 1.32 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 185 | 305.60 | 20 | +1.27 | +5.74 | +6.14 | +6.14 |
| ss | 1.32 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 174 | 320.00 | 23 | -0.56 | +3.40 | +3.45 | +3.45 |
| ss | 1.32 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 187 | 305.03 | 20 | -0.20 | +4.11 | +4.53 | +4.53 |
| ff | 1.08 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 239 | 0.13 | 11 | -0.38 | +1.14 | -4.08 | -4.08 |
| ff | 1.08 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 244 | 0.09 | 10 | -0.00 | +1.68 | -3.13 | -3.13 |
| ff | 1.08 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 250 | 0.00 | 9 | -3.68 | -1.77 | -5.84 | -5.84 |
| ff | 1.08 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 245 | 0.04 | 10 | -1.59 | +0.23 | -4.43 | -4.43 |
| ff | 1.08 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 233 | 0.38 | 11 | -4.22 | -2.74 | -7.68 | -7.68 |
| ff | 1.08 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 238 | 0.10 | 11 | -0.42 | +1.11 | -4.09 | -4.09 |
| ff | 1.08 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 242 | 0.02 | 10 | -3.58 | -1.87 | -6.41 | -6.41 |
| ff | 1.08 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 231 | 0.43 | 12 | -1.17 | +0.20 | -5.45 | -5.45 |
| ff | 1.08 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 247 | 0.04 | 10 | +1.41 | +3.17 | -1.69 | +3.17 |
| ff | 1.08 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 234 | 0.25 | 11 | -3.45 | -1.97 | -7.06 | -7.06 |
| ff | 1.08 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 239 | 0.04 | 11 | -1.26 | +0.32 | -4.88 | -4.88 |
| ff | 1.08 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 238 | 0.07 | 11 | +0.58 | +2.08 | -3.23 | -3.23 |
| ff | 1.08 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 238 | 0.12 | 11 | +0.90 | +2.43 | -2.86 | -2.86 |
| ff | 1.08 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 248 | 0.01 | 10 | +1.47 | +3.23 | -1.67 | +3.23 |
| ff | 1.08 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 233 | 0.91 | 11 | -1.30 | +0.28 | -4.89 | -4.89 |
| ff | 1.08 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 236 | 0.11 | 11 | -1.91 | -0.32 | -5.44 | -5.44 |
| ff | 1.08 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 239 | 0.04 | 11 | +0.34 | +1.82 | -3.54 | -3.54 |
| ff | 1.08 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 239 | 0.21 | 11 | -1.72 | -0.10 | -5.18 | -5.18 |
| ff | 1.08 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 245 | 0.02 | 10 | +0.64 | +2.37 | -2.44 | -2.44 |
| ff | 1.08 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 228 | 0.95 | 12 | -2.38 | -1.04 | -6.62 | -6.62 |
| ff | 1.08 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 246 | 0.01 | 10 | -1.45 | +0.34 | -4.38 | -4.38 |
| ff | 1.20 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 248 | 217.36 | 10 | +0.49 | +2.50 | +1.00 | +2.50 |
| ff | 1.20 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 252 | 216.73 | 9 | +0.51 | +2.67 | +1.35 | +2.67 |
| ff | 1.20 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 259 | 193.89 | 8 | -3.40 | -1.06 | -2.16 | -3.40 |
| ff | 1.20 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 254 | 212.32 | 9 | -0.88 | +1.31 | +0.07 | +1.31 |
| ff | 1.20 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 242 | 221.34 | 10 | -3.45 | -1.45 | -2.94 | -3.45 |
| ff | 1.20 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 247 | 216.20 | 10 | +0.46 | +2.47 | +0.98 | +2.47 |
| ff | 1.20 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 251 | 207.49 | 9 | -2.85 | -0.65 | -1.98 | -2.85 |
| ff | 1.20 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 240 | 221.54 | 11 | -0.19 | +1.63 | -0.03 | +1.63 |
| ff | 1.20 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 255 | 212.89 | 9 | +1.83 | +4.08 | +2.71 | +4.08 |
| ff | 1.20 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 241 | 217.82 | 10 | -2.63 | -0.60 | -2.16 | -2.63 |
| ff | 1.20 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 248 | 210.53 | 10 | -0.16 | +1.83 | +0.35 | +1.83 |
| ff | 1.20 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 247 | 213.81 | 10 | +1.46 | +3.52 | +1.97 | +3.52 |
| ff | 1.20 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 247 | 216.79 | 10 | +1.80 | +3.88 | +2.32 | +3.88 |
| ff | 1.20 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 257 | 205.60 | 9 | +2.15 | +4.42 | +3.03 | +4.42 |
| ff | 1.20 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 241 | 226.91 | 10 | -0.46 | +1.54 | +0.08 | +1.54 |
| ff | 1.20 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 245 | 215.90 | 10 | -1.21 | +0.83 | -0.67 | -1.21 |
| ff | 1.20 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 248 | 211.72 | 10 | +1.28 | +3.31 | +1.75 | +3.31 |
| ff | 1.20 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 246 | 220.10 | 10 | -0.96 | +1.08 | -0.38 | +1.08 |
| ff | 1.20 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 253 | 208.80 | 9 | +1.16 | +3.37 | +2.03 | +3.37 |
| ff | 1.20 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 237 | 225.09 | 11 | -1.25 | +0.63 | -1.09 | -1.25 |
| ff | 1.20 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 254 | 208.27 | 9 | -0.84 | +1.35 | +0.09 | +1.35 |
| ff | 1.32 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 252 | 308.54 | 9 | -0.15 | +1.75 | +0.43 | +1.75 |
| ff | 1.32 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 258 | 308.49 | 9 | +3.58 | +5.66 | +4.15 | +5.66 |
| ff | 1.32 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 265 | 284.74 | 8 | -0.33 | +1.74 | +0.59 | +1.74 |
| ff | 1.32 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 259 | 304.35 | 8 | -1.80 | +0.36 | -0.79 | -1.80 |
| ff | 1.32 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 247 | 311.43 | 10 | -0.41 | +1.34 | -0.16 | +1.34 |
| ff | 1.32 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 252 | 307.61 | 9 | -0.09 | +1.81 | +0.49 | +1.81 |
| ff | 1.32 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 256 | 298.11 | 9 | +0.23 | +2.13 | +0.78 | +2.13 |
| ff | 1.32 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 244 | 311.50 | 10 | -0.64 | +1.13 | -0.40 | +1.13 |
| ff | 1.32 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 261 | 305.32 | 8 | +0.95 | +3.06 | +1.88 | +3.06 |
| ff | 1.32 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 247 | 307.25 | 10 | +0.45 | +2.19 | +0.64 | +2.19 |
| ff | 1.32 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 253 | 301.15 | 9 | -0.92 | +1.02 | -0.30 | +1.02 |
| ff | 1.32 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 252 | 304.87 | 9 | +1.13 | +3.08 | +1.70 | +3.08 |
| ff | 1.32 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 252 | 307.86 | 9 | +1.26 | +3.22 | +1.84 | +3.22 |
| ff | 1.32 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 262 | 297.39 | 8 | +1.28 | +3.41 | +2.21 | +3.41 |
| ff | 1.32 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 246 | 317.96 | 10 | +2.56 | +4.42 | +2.79 | +4.42 |
| ff | 1.32 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 249 | 306.68 | 9 | -1.83 | +0.17 | -1.23 | -1.83 |
| ff | 1.32 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 253 | 302.84 | 9 | +0.71 | +2.63 | +1.25 | +2.63 |
| ff | 1.32 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 251 | 311.76 | 9 | -1.43 | +0.55 | -0.79 | -1.43 |
| ff | 1.32 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 258 | 300.28 | 9 | +4.29 | +6.38 | +4.90 | +6.38 |
| ff | 1.32 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 242 | 314.69 | 10 | -1.76 | +0.07 | -1.52 | -1.76 |
| ff | 1.32 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 261 | 300.20 | 8 | -1.72 | +0.43 | -0.73 | -1.72 |
