# Trim of the model over the grid

The trim runs once at 27 C at each process and supply corner, and the part then keeps its code from -40 to 105 C. The transistor benches show that only at tt, ss and ff at their own supply and temperature. Here the Verilog-A model carries the trim over the whole grid of 3 process corners, 3 supplies and 3 temperatures, with 20 mismatch draws at each process and supply. A part is one process, supply and draw. Its count is the number of sign changes of V(xp) - V(xn) in the model's test mode at code 16 and 27 C, from 3 us to 13 us after tm rises. The trim procedure (trim/haygm_trim.py with the committed law table) picks the code from that count, and the model's ac at that code gives f-3dB at -40, 27 and 105 C. The error is f-3dB against 10 MHz, and the limit is +/-7%.

A part is trimmed from its count even when its test mode fails the model's own oscillation test (at least 100 sign changes, 10 mVpp at X over the last microsecond and a swing that no longer decays). Such a part is listed as a failure, because a swing under 10 mVpp peaks below 5 mV, under the comparator's offset sigma of 6.5 mV at ss (document Comparator offset against the test-mode swing), so a tester need not read the count that the sign changes give.

## How it was run

`make model-grid` on commit 4bd9ad4 ran every step below, 35.8 CPU-minutes and 21.4 minutes of wall time with -j 2, and left its runs in build/model_records/grid.

Every model parameter at a grid point comes from the model bench's block runs at that process, supply and temperature, on the merged extraction of the drawn core. The block runs are made at code 16 for the count, and again at each code that a part picked, so no parameter is scaled from another code. Y is loaded with the next stage's capacitance that the same block run read.

| Step | Command | Wall (s) | Exit |
|---|---|---|---|
| 1 | `signoff sim signoff/haygm.toml model --corner tt,ss,ff --out build/model_records/grid/blocks_code16 -j 2 --at vdd=1.08,1.2,1.32 --at temp=-40,27,105` | 157 | 1 |
| 2 | `signoff sim signoff/haygm.toml model --corner tt --out build/model_records/grid/mismatch -j 2 --samples 20 --seed 1` | 123 | 0 |
| 3 | `signoff sim signoff/haygm.toml ota_dc --corner tt --samples 20 --schematic --out build/model_records/grid/ota_dc -j 1` | 10 | 0 |
| 4 | `HAYGM_MODEL_CODE=C signoff sim signoff/haygm.toml model --corner P --out build/model_records/grid/blocks/P_V_codeC -j 1 --at vdd=V --at temp=-40,27,105`, 39 calls, 2 at a time, for the codes below | 1588 in all | 18 of 39 non-zero |

| Process | Supply | Codes of the block runs |
|---|---|---|
| tt | 1.08 V | 15, 16, 17, 18 |
| tt | 1.20 V | 13, 14, 15, 16, 17 |
| tt | 1.32 V | 13, 14, 15, 16 |
| ss | 1.08 V | 16, 24, 25, 26, 27, 28, 29, 30 |
| ss | 1.20 V | 16, 22, 23, 24, 25, 26, 27 |
| ss | 1.32 V | 16, 21, 22, 23, 24, 25 |
| ff | 1.08 V | 8, 9, 10, 11, 16 |
| ff | 1.20 V | 7, 8, 9, 10, 16 |
| ff | 1.32 V | 7, 8, 9, 16 |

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
| c1 | times (1 + relative change) | 0.043% |
| cgx | times (1 + relative change) | 0.132% |
| cx_tm | plus the change | 3.091e-15 (10.0% of tt) |
| c2 | times (1 + relative change) | 0.022% |
| cgy | times (1 + relative change) | 0.219% |
| rsense | times (1 + relative change) | 0.074% |
| rin | times (1 + relative change) | 0.160% |
| acm | times (1 + relative change) | 3.647% |
| gneg | times (1 + relative change) | 1.218% |
| ilim | times (1 + relative change) | 1.237% |
| qkick | times (1 + relative change) | 0.117% |
| vswitch | times (1 + relative change) | 0.000% |
| m1 to m4 | drawn factor | 1.2% |

## Results

189 of 189 parts picked a code, and 37 of them from a test mode that fails the oscillation test. The worst trimmed error over all parts is +9.49% at ff, 1.32 V, 27 C, draw 1. Over the parts whose test mode oscillates it is +9.49% at ff, 1.32 V, 27 C, draw 1, and over the nominal parts (draw 0) it is -7.22% at ss, 1.08 V, 105 C, draw 0. 101 failures are listed below.

The model's own k is f-3dB at code 16 and 27 C over count times 50 kHz, for draw 0. The law table holds k = 1.0790, so a model k above it trims the part high.

| Process | Supply | Count, draw 0 | Code, draw 0 | k, draw 0 | Parts with a code | Codes | Test modes failing | Worst error at -40 C (%) | at 27 C (%) | at 105 C (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 V | 187 | 16 | 1.0675 | 21 of 21 | 15 to 18 | 16 | -3.38 | +3.52 | -7.15 |
| tt | 1.20 V | 194 | 15 | 1.0798 | 21 of 21 | 13 to 17 | 0 | -2.46 | +4.61 | +3.41 |
| tt | 1.32 V | 198 | 14 | 1.0902 | 21 of 21 | 13 to 16 | 0 | +2.19 | +4.77 | +3.64 |
| ss | 1.08 V | 152 | 27 | 1.0478 | 21 of 21 | 24 to 30 | 0 | -5.15 | -2.30 | -8.96 |
| ss | 1.20 V | 157 | 25 | 1.0655 | 21 of 21 | 22 to 27 | 0 | -4.00 | +3.61 | +3.00 |
| ss | 1.32 V | 161 | 23 | 1.0731 | 21 of 21 | 21 to 25 | 0 | -3.04 | +5.06 | +4.48 |
| ff | 1.08 V | 231 | 9 | 1.0862 | 21 of 21 | 8 to 11 | 21 | +6.09 | +7.37 | -3.22 |
| ff | 1.20 V | 239 | 9 | 1.1030 | 21 of 21 | 7 to 10 | 0 | +6.97 | +8.47 | +6.59 |
| ff | 1.32 V | 245 | 8 | 1.1065 | 21 of 21 | 7 to 9 | 0 | +8.07 | +9.49 | +7.45 |

## Failures

Each row is a failure of the grid, not a skipped case. A model bench row is a block run that exited non-zero. Its parameters are kept when the bench had written them before it stopped, which it does before its own comparison runs. A trim row is the trim procedure's refusal.

| Where | Step | Reason |
|---|---|---|
| tt, 1.08 V, 27 C, code 16 | model bench | the model's test mode does not oscillate: X swings 7.12 mVpp at the end (parameters kept) |
| tt, 1.08 V, 27 C, code 17 | model bench | the model's test mode does not oscillate: X swings 1.97 mVpp at the end (parameters kept) |
| tt, 1.08 V, 27 C, code 18 | model bench | the model's test mode does not oscillate: X swings 0.49 mVpp at the end (parameters kept) |
| tt, 1.08 V, 105 C, code 15 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| tt, 1.08 V, 105 C, code 16 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| tt, 1.08 V, 105 C, code 17 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| tt, 1.08 V, 105 C, code 18 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 27 C, code 24 | model bench | the model's test mode does not oscillate: X swings 0.12 mVpp at the end (parameters kept) |
| ss, 1.08 V, 27 C, code 25 | model bench | the model's test mode does not oscillate: X swings 0.04 mVpp at the end (parameters kept) |
| ss, 1.08 V, 27 C, code 26 | model bench | the model's test mode does not oscillate: X swings 0.01 mVpp at the end (parameters kept) |
| ss, 1.08 V, 27 C, code 27 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 27 C, code 28 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 27 C, code 29 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 27 C, code 30 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 105 C, code 16 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 105 C, code 24 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 105 C, code 25 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 105 C, code 26 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 105 C, code 27 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 105 C, code 28 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 105 C, code 29 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ss, 1.08 V, 105 C, code 30 | model bench | the model's test mode gave 97 sign changes at X, fewer than 100 (parameters kept) |
| ss, 1.20 V, -40 C, code 26 | model bench | ngspice failed on ac.sp (exit 1); see build/model_records/grid/blocks/ss_1.2_code26/spec/model/ss_temp_-40.0_vdd_1.2/ac.log (parameters kept) |
| ss, 1.32 V, -40 C, code 21 | model bench | ngspice failed on ac.sp (exit 1); see build/model_records/grid/blocks/ss_1.32_code21/spec/model/ss_temp_-40.0_vdd_1.32/ac.log (parameters kept) |
| ss, 1.32 V, -40 C, code 22 | model bench | ngspice failed on ac.sp (exit 1); see build/model_records/grid/blocks/ss_1.32_code22/spec/model/ss_temp_-40.0_vdd_1.32/ac.log (parameters kept) |
| ss, 1.32 V, -40 C, code 25 | model bench | ngspice failed on ac.sp (exit 1); see build/model_records/grid/blocks/ss_1.32_code25/spec/model/ss_temp_-40.0_vdd_1.32/ac.log (parameters kept) |
| ff, 1.08 V, 27 C, code 16 | model bench | the model's test mode does not oscillate: X swings 0.02 mVpp at the end (parameters kept) |
| ff, 1.08 V, 105 C, code 8 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ff, 1.08 V, 105 C, code 9 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ff, 1.08 V, 105 C, code 10 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ff, 1.08 V, 105 C, code 11 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| ff, 1.08 V, 105 C, code 16 | model bench | the model's test mode does not oscillate: X swings 0.00 mVpp at the end (parameters kept) |
| tt, 1.08 V, draw 0 | test mode | the model's test mode does not oscillate: X swings 7.12 mVpp at the end |
| tt, 1.08 V, draw 1 | test mode | the model's test mode does not oscillate: X swings 5.90 mVpp at the end |
| tt, 1.08 V, draw 2 | test mode | the model's test mode does not oscillate: X swings 0.32 mVpp at the end |
| tt, 1.08 V, draw 3 | test mode | the model's test mode does not oscillate: X swings 3.24 mVpp at the end |
| tt, 1.08 V, draw 5 | test mode | the model's test mode does not oscillate: X swings 5.75 mVpp at the end |
| tt, 1.08 V, draw 6 | test mode | the model's test mode does not oscillate: X swings 2.29 mVpp at the end |
| tt, 1.08 V, draw 7 | ac at 105 C | trimmed f-3dB error -7.15% beyond +/-7% |
| tt, 1.08 V, draw 8 | test mode | the model's test mode does not oscillate: X swings 3.25 mVpp at the end |
| tt, 1.08 V, draw 10 | test mode | the model's test mode does not oscillate: X swings 3.37 mVpp at the end |
| tt, 1.08 V, draw 11 | test mode | the model's test mode does not oscillate: X swings 4.58 mVpp at the end |
| tt, 1.08 V, draw 12 | test mode | the model's test mode does not oscillate: X swings 6.70 mVpp at the end |
| tt, 1.08 V, draw 13 | test mode | the model's test mode does not oscillate: X swings 1.36 mVpp at the end |
| tt, 1.08 V, draw 15 | test mode | the model's test mode does not oscillate: X swings 6.38 mVpp at the end |
| tt, 1.08 V, draw 16 | test mode | the model's test mode does not oscillate: X swings 3.56 mVpp at the end |
| tt, 1.08 V, draw 17 | test mode | the model's test mode does not oscillate: X swings 8.95 mVpp at the end |
| tt, 1.08 V, draw 18 | test mode | the model's test mode does not oscillate: X swings 2.25 mVpp at the end |
| tt, 1.08 V, draw 20 | test mode | the model's test mode does not oscillate: X swings 1.90 mVpp at the end |
| ss, 1.08 V, draw 0 | ac at 105 C | trimmed f-3dB error -7.22% beyond +/-7% |
| ss, 1.08 V, draw 2 | ac at 105 C | trimmed f-3dB error -7.99% beyond +/-7% |
| ss, 1.08 V, draw 3 | ac at 105 C | trimmed f-3dB error -7.76% beyond +/-7% |
| ss, 1.08 V, draw 4 | ac at 105 C | trimmed f-3dB error -8.96% beyond +/-7% |
| ss, 1.08 V, draw 5 | ac at 105 C | trimmed f-3dB error -7.96% beyond +/-7% |
| ss, 1.08 V, draw 6 | ac at 105 C | trimmed f-3dB error -7.91% beyond +/-7% |
| ss, 1.08 V, draw 7 | ac at 105 C | trimmed f-3dB error -8.20% beyond +/-7% |
| ss, 1.08 V, draw 9 | ac at 105 C | trimmed f-3dB error -7.59% beyond +/-7% |
| ss, 1.08 V, draw 10 | ac at 105 C | trimmed f-3dB error -8.25% beyond +/-7% |
| ss, 1.08 V, draw 11 | ac at 105 C | trimmed f-3dB error -7.05% beyond +/-7% |
| ss, 1.08 V, draw 15 | ac at 105 C | trimmed f-3dB error -8.37% beyond +/-7% |
| ss, 1.08 V, draw 17 | ac at 105 C | trimmed f-3dB error -8.19% beyond +/-7% |
| ss, 1.08 V, draw 19 | ac at 105 C | trimmed f-3dB error -8.11% beyond +/-7% |
| ss, 1.08 V, draw 20 | ac at 105 C | trimmed f-3dB error -7.63% beyond +/-7% |
| ff, 1.08 V, draw 0 | test mode | the model's test mode does not oscillate: X swings 0.03 mVpp at the end |
| ff, 1.08 V, draw 1 | test mode | the model's test mode does not oscillate: X swings 0.02 mVpp at the end |
| ff, 1.08 V, draw 2 | test mode | the model's test mode does not oscillate: X swings 0.00 mVpp at the end |
| ff, 1.08 V, draw 3 | test mode | the model's test mode does not oscillate: X swings 0.01 mVpp at the end |
| ff, 1.08 V, draw 4 | test mode | the model's test mode does not oscillate: X swings 0.06 mVpp at the end |
| ff, 1.08 V, draw 5 | test mode | the model's test mode does not oscillate: X swings 0.02 mVpp at the end |
| ff, 1.08 V, draw 6 | test mode | the model's test mode does not oscillate: X swings 0.00 mVpp at the end |
| ff, 1.08 V, draw 7 | test mode | the model's test mode does not oscillate: X swings 0.07 mVpp at the end |
| ff, 1.08 V, draw 8 | test mode | the model's test mode does not oscillate: X swings 0.01 mVpp at the end |
| ff, 1.08 V, draw 8 | ac at 27 C | trimmed f-3dB error +7.37% beyond +/-7% |
| ff, 1.08 V, draw 9 | test mode | the model's test mode does not oscillate: X swings 0.04 mVpp at the end |
| ff, 1.08 V, draw 10 | test mode | the model's test mode does not oscillate: X swings 0.01 mVpp at the end |
| ff, 1.08 V, draw 11 | test mode | the model's test mode does not oscillate: X swings 0.01 mVpp at the end |
| ff, 1.08 V, draw 12 | test mode | the model's test mode does not oscillate: X swings 0.02 mVpp at the end |
| ff, 1.08 V, draw 13 | test mode | the model's test mode does not oscillate: X swings 0.00 mVpp at the end |
| ff, 1.08 V, draw 14 | test mode | the model's test mode does not oscillate: X swings 0.15 mVpp at the end |
| ff, 1.08 V, draw 15 | test mode | the model's test mode does not oscillate: X swings 0.02 mVpp at the end |
| ff, 1.08 V, draw 16 | test mode | the model's test mode does not oscillate: X swings 0.01 mVpp at the end |
| ff, 1.08 V, draw 17 | test mode | the model's test mode does not oscillate: X swings 0.04 mVpp at the end |
| ff, 1.08 V, draw 18 | test mode | the model's test mode does not oscillate: X swings 0.00 mVpp at the end |
| ff, 1.08 V, draw 18 | ac at 27 C | trimmed f-3dB error +7.01% beyond +/-7% |
| ff, 1.08 V, draw 19 | test mode | the model's test mode does not oscillate: X swings 0.15 mVpp at the end |
| ff, 1.08 V, draw 20 | test mode | the model's test mode does not oscillate: X swings 0.00 mVpp at the end |
| ff, 1.20 V, draw 0 | ac at 27 C | trimmed f-3dB error +7.10% beyond +/-7% |
| ff, 1.20 V, draw 5 | ac at 27 C | trimmed f-3dB error +7.21% beyond +/-7% |
| ff, 1.20 V, draw 8 | ac at 27 C | trimmed f-3dB error +7.84% beyond +/-7% |
| ff, 1.20 V, draw 11 | ac at 27 C | trimmed f-3dB error +8.39% beyond +/-7% |
| ff, 1.20 V, draw 12 | ac at 27 C | trimmed f-3dB error +8.46% beyond +/-7% |
| ff, 1.20 V, draw 13 | ac at 27 C | trimmed f-3dB error +8.47% beyond +/-7% |
| ff, 1.20 V, draw 18 | ac at 27 C | trimmed f-3dB error +7.48% beyond +/-7% |
| ff, 1.32 V, draw 1 | ac at -40 C | trimmed f-3dB error +8.07% beyond +/-7% |
| ff, 1.32 V, draw 1 | ac at 27 C | trimmed f-3dB error +9.49% beyond +/-7% |
| ff, 1.32 V, draw 1 | ac at 105 C | trimmed f-3dB error +7.45% beyond +/-7% |
| ff, 1.32 V, draw 11 | ac at 27 C | trimmed f-3dB error +7.28% beyond +/-7% |
| ff, 1.32 V, draw 12 | ac at 27 C | trimmed f-3dB error +7.35% beyond +/-7% |
| ff, 1.32 V, draw 13 | ac at 27 C | trimmed f-3dB error +7.37% beyond +/-7% |
| ff, 1.32 V, draw 14 | ac at -40 C | trimmed f-3dB error +7.30% beyond +/-7% |
| ff, 1.32 V, draw 14 | ac at 27 C | trimmed f-3dB error +8.51% beyond +/-7% |

## Model against transistors

The block runs also run the model and the transistor filter's ac at their code (model bench, model_f3db_mhz and ac_f3db_mhz, extracted core). Where a bench stopped before it printed, both are read from the ac files it left. The first table gives the nominal part's trimmed error from the model of this page (loaded by capacitors, without the kit) and from the transistors at the same code. The second gives the model bench's own agreement (model over transistors, less one) at code 16 over the whole grid.

| Process | Supply | Temperature (C) | Code | Model (%) | Transistors (%) |
|---|---|---|---|---|---|
| tt | 1.08 V | -40 | 16 | -2.31 | -2.42 |
| tt | 1.08 V | 27 | 16 | -0.19 | -0.21 |
| tt | 1.08 V | 105 | 16 | -5.44 | -5.05 |
| tt | 1.20 V | -40 | 15 | -0.45 | -0.40 |
| tt | 1.20 V | 27 | 15 | +2.03 | +2.08 |
| tt | 1.20 V | 105 | 15 | +0.76 | +0.76 |
| tt | 1.32 V | -40 | 14 | +0.00 | +0.18 |
| tt | 1.32 V | 27 | 14 | +2.28 | +2.46 |
| tt | 1.32 V | 105 | 14 | +1.08 | +1.21 |
| ss | 1.08 V | -40 | 27 | -2.91 | -3.01 |
| ss | 1.08 V | 27 | 27 | -0.29 | -0.22 |
| ss | 1.08 V | 105 | 27 | -7.22 | -6.04 |
| ss | 1.20 V | -40 | 25 | -1.48 | -1.43 |
| ss | 1.20 V | 27 | 25 | +1.86 | +1.92 |
| ss | 1.20 V | 105 | 25 | +1.03 | +1.03 |
| ss | 1.32 V | -40 | 23 | -1.80 | -1.60 |
| ss | 1.32 V | 27 | 23 | +1.40 | +1.59 |
| ss | 1.32 V | 105 | 23 | +0.76 | +0.90 |
| ff | 1.08 V | -40 | 9 | +1.40 | +1.29 |
| ff | 1.08 V | 27 | 9 | +2.64 | +2.59 |
| ff | 1.08 V | 105 | 9 | -2.18 | -2.14 |
| ff | 1.20 V | -40 | 9 | +5.63 | +5.69 |
| ff | 1.20 V | 27 | 9 | +7.10 | +7.15 |
| ff | 1.20 V | 105 | 9 | +4.97 | +4.96 |
| ff | 1.32 V | -40 | 8 | +4.54 | +4.74 |
| ff | 1.32 V | 27 | 8 | +5.98 | +6.15 |
| ff | 1.32 V | 105 | 8 | +3.92 | +4.05 |

The model's trimmed error of the nominal part differs from the transistors' by at most 1.18 percentage points, at ss, 1.08 V, 105 C. Where they differ, the transistors decide.

| Process | Supply | Model against transistors at -40 C (%) | at 27 C (%) | at 105 C (%) |
|---|---|---|---|---|
| tt | 1.08 V | +0.11 | +0.02 | -0.41 |
| tt | 1.20 V | -0.04 | -0.05 | +0.00 |
| tt | 1.32 V | -0.19 | -0.16 | -0.12 |
| ss | 1.08 V | +0.12 | +0.03 | -0.26 |
| ss | 1.20 V | -0.06 | -0.08 | -0.05 |
| ss | 1.32 V | -0.22 | -0.21 | -0.18 |
| ff | 1.08 V | +0.11 | -0.00 | -0.72 |
| ff | 1.20 V | -0.02 | -0.01 | +0.07 |
| ff | 1.32 V | -0.14 | -0.12 | -0.06 |

An empty cell is a run whose transistor ac stopped (see Failures).

## Every part

The X swing is V(xp) - V(xn) peak to peak over the last microsecond of the test-mode run.

| Process | Supply | Draw | m1 m2 m3 m4 | Count | X swing (mVpp) | Code | Error at -40 C (%) | at 27 C (%) | at 105 C (%) | Worst (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 187 | 7.12 | 16 | -2.31 | -0.19 | -5.44 | -5.44 |
| tt | 1.08 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 191 | 5.90 | 16 | +1.42 | +3.52 | -1.99 | +3.52 |
| tt | 1.08 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 195 | 0.32 | 15 | -1.13 | +1.10 | -3.92 | -3.92 |
| tt | 1.08 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 191 | 3.24 | 16 | -0.21 | +1.82 | -3.57 | -3.57 |
| tt | 1.08 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 183 | 13.10 | 17 | -3.04 | -1.15 | -6.80 | -6.80 |
| tt | 1.08 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 187 | 5.75 | 16 | -2.84 | -0.75 | -5.98 | -5.98 |
| tt | 1.08 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 190 | 2.29 | 16 | -1.60 | +0.49 | -4.88 | -4.88 |
| tt | 1.08 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 182 | 13.78 | 17 | -3.38 | -1.51 | -7.15 | -7.15 |
| tt | 1.08 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 194 | 3.25 | 15 | -0.24 | +1.99 | -2.96 | -2.96 |
| tt | 1.08 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 183 | 10.02 | 17 | -1.46 | +0.47 | -5.29 | -5.29 |
| tt | 1.08 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 187 | 3.37 | 16 | -3.29 | -1.25 | -6.50 | -6.50 |
| tt | 1.08 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 187 | 4.58 | 16 | -1.94 | +0.17 | -5.17 | -5.17 |
| tt | 1.08 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 187 | 6.70 | 16 | -1.88 | +0.24 | -5.08 | -5.08 |
| tt | 1.08 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 195 | 1.36 | 15 | +0.18 | +2.39 | -2.63 | -2.63 |
| tt | 1.08 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 182 | 19.72 | 17 | -0.98 | +0.93 | -4.83 | -4.83 |
| tt | 1.08 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 185 | 6.38 | 17 | -1.20 | +0.71 | -5.09 | -5.09 |
| tt | 1.08 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 188 | 3.56 | 16 | -1.53 | +0.56 | -4.83 | -4.83 |
| tt | 1.08 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 186 | 8.95 | 17 | -0.90 | +1.01 | -4.74 | -4.74 |
| tt | 1.08 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 191 | 2.25 | 16 | +1.05 | +3.12 | -2.42 | +3.12 |
| tt | 1.08 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 179 | 20.64 | 18 | -2.01 | -0.25 | -6.45 | -6.45 |
| tt | 1.08 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 193 | 1.90 | 15 | -2.76 | -0.49 | -5.32 | -5.32 |
| tt | 1.20 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 194 | 212.58 | 15 | -0.45 | +2.03 | +0.76 | +2.03 |
| tt | 1.20 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 198 | 212.13 | 14 | +0.19 | +2.81 | +1.69 | +2.81 |
| tt | 1.20 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 202 | 191.04 | 13 | -2.46 | +0.35 | -0.63 | -2.46 |
| tt | 1.20 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 198 | 207.60 | 14 | -1.38 | +1.27 | +0.20 | -1.38 |
| tt | 1.20 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 189 | 217.04 | 16 | -1.09 | +1.28 | -0.13 | +1.28 |
| tt | 1.20 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 193 | 211.40 | 15 | -0.39 | +2.09 | +0.83 | +2.09 |
| tt | 1.20 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 196 | 203.66 | 15 | +0.24 | +2.71 | +1.40 | +2.71 |
| tt | 1.20 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 188 | 217.06 | 16 | -1.43 | +0.95 | -0.49 | -1.43 |
| tt | 1.20 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 200 | 207.63 | 14 | +1.40 | +4.12 | +2.96 | +4.12 |
| tt | 1.20 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 189 | 213.48 | 16 | +0.56 | +2.93 | +1.46 | +2.93 |
| tt | 1.20 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 193 | 206.49 | 15 | -1.17 | +1.33 | +0.07 | +1.33 |
| tt | 1.20 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 193 | 209.31 | 15 | +0.33 | +2.81 | +1.51 | +2.81 |
| tt | 1.20 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 193 | 212.15 | 15 | +0.59 | +3.10 | +1.80 | +3.10 |
| tt | 1.20 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 201 | 201.52 | 14 | +1.86 | +4.61 | +3.41 | +4.61 |
| tt | 1.20 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 188 | 221.67 | 16 | +0.94 | +3.34 | +1.88 | +3.34 |
| tt | 1.20 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 191 | 211.34 | 16 | +0.67 | +3.04 | +1.56 | +3.04 |
| tt | 1.20 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 194 | 207.31 | 15 | -0.05 | +2.40 | +1.11 | +2.40 |
| tt | 1.20 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 192 | 214.89 | 15 | -1.64 | +0.89 | -0.37 | -1.64 |
| tt | 1.20 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 199 | 204.68 | 14 | +1.10 | +3.79 | +2.63 | +3.79 |
| tt | 1.20 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 185 | 220.53 | 17 | +0.13 | +2.33 | +0.73 | +2.33 |
| tt | 1.20 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 199 | 203.94 | 14 | -1.02 | +1.61 | +0.51 | +1.61 |
| tt | 1.32 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 198 | 294.00 | 14 | +0.00 | +2.28 | +1.08 | +2.28 |
| tt | 1.32 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 202 | 294.11 | 13 | +0.41 | +2.86 | +1.80 | +2.86 |
| tt | 1.32 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 207 | 272.75 | 13 | +0.89 | +3.36 | +2.25 | +3.36 |
| tt | 1.32 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 203 | 289.79 | 13 | -1.05 | +1.42 | +0.40 | +1.42 |
| tt | 1.32 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 193 | 297.64 | 15 | -0.55 | +1.61 | +0.28 | +1.61 |
| tt | 1.32 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 198 | 293.04 | 14 | +0.08 | +2.37 | +1.16 | +2.37 |
| tt | 1.32 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 201 | 284.87 | 14 | +0.60 | +2.91 | +1.67 | +2.91 |
| tt | 1.32 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 192 | 297.49 | 15 | -1.00 | +1.19 | -0.15 | +1.19 |
| tt | 1.32 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 205 | 290.01 | 13 | +1.52 | +4.06 | +2.97 | +4.06 |
| tt | 1.32 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 194 | 293.51 | 15 | +0.23 | +2.38 | +1.01 | +2.38 |
| tt | 1.32 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 198 | 287.65 | 14 | -0.59 | +1.71 | +0.51 | +1.71 |
| tt | 1.32 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 198 | 290.75 | 14 | +0.76 | +3.09 | +1.85 | +3.09 |
| tt | 1.32 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 198 | 293.53 | 14 | +1.03 | +3.39 | +2.14 | +3.39 |
| tt | 1.32 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 205 | 283.72 | 13 | +2.19 | +4.77 | +3.64 | +4.77 |
| tt | 1.32 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 193 | 302.82 | 15 | +1.50 | +3.75 | +2.34 | +3.75 |
| tt | 1.32 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 195 | 292.47 | 15 | +1.24 | +3.46 | +2.05 | +3.46 |
| tt | 1.32 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 198 | 288.79 | 14 | +0.41 | +2.71 | +1.48 | +2.71 |
| tt | 1.32 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 197 | 296.61 | 14 | -1.30 | +1.04 | -0.13 | -1.30 |
| tt | 1.32 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 203 | 286.57 | 13 | +1.31 | +3.83 | +2.73 | +3.83 |
| tt | 1.32 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 190 | 300.62 | 16 | +0.75 | +2.81 | +1.29 | +2.81 |
| tt | 1.32 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 204 | 286.18 | 13 | -0.76 | +1.69 | +0.65 | +1.69 |
| ss | 1.08 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 152 | 70.05 | 27 | -2.91 | -0.29 | -7.22 | -7.22 |
| ss | 1.08 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 155 | 68.15 | 25 | -3.13 | -0.21 | -6.36 | -6.36 |
| ss | 1.08 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 159 | 29.28 | 24 | -5.15 | -2.30 | -7.99 | -7.99 |
| ss | 1.08 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 155 | 59.37 | 25 | -4.59 | -1.79 | -7.76 | -7.76 |
| ss | 1.08 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 148 | 79.17 | 28 | -4.20 | -1.83 | -8.96 | -8.96 |
| ss | 1.08 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 151 | 67.09 | 27 | -3.65 | -1.10 | -7.96 | -7.96 |
| ss | 1.08 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 154 | 54.97 | 26 | -4.10 | -1.44 | -7.91 | -7.91 |
| ss | 1.08 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 147 | 79.63 | 29 | -2.80 | -0.49 | -8.20 | -8.20 |
| ss | 1.08 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 156 | 58.51 | 25 | -1.08 | +1.83 | -4.37 | -4.37 |
| ss | 1.08 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 148 | 74.86 | 28 | -2.72 | -0.24 | -7.59 | -7.59 |
| ss | 1.08 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 152 | 60.33 | 27 | -3.88 | -1.37 | -8.25 | -8.25 |
| ss | 1.08 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 152 | 64.19 | 27 | -2.63 | -0.01 | -7.05 | -7.05 |
| ss | 1.08 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 152 | 69.45 | 27 | -2.28 | +0.35 | -6.64 | -6.64 |
| ss | 1.08 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 157 | 47.90 | 25 | -1.76 | +1.12 | -5.13 | -5.13 |
| ss | 1.08 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 148 | 84.62 | 28 | -2.11 | +0.39 | -6.97 | -6.97 |
| ss | 1.08 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 150 | 68.52 | 27 | -4.08 | -1.56 | -8.37 | -8.37 |
| ss | 1.08 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 151 | 60.67 | 27 | -2.15 | +0.46 | -6.62 | -6.62 |
| ss | 1.08 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 151 | 72.86 | 27 | -4.00 | -1.45 | -8.19 | -8.19 |
| ss | 1.08 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 155 | 55.01 | 25 | -2.82 | +0.11 | -6.08 | -6.08 |
| ss | 1.08 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 145 | 85.68 | 30 | -2.11 | +0.09 | -8.11 | -8.11 |
| ss | 1.08 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 156 | 52.44 | 25 | -4.38 | -1.58 | -7.63 | -7.63 |
| ss | 1.20 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 157 | 226.26 | 25 | -1.48 | +1.86 | +1.03 | +1.86 |
| ss | 1.20 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 160 | 225.95 | 24 | +0.13 | +3.58 | +2.82 | +3.58 |
| ss | 1.20 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 164 | 206.65 | 22 | -4.00 | -0.39 | -0.92 | -4.00 |
| ss | 1.20 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 161 | 221.26 | 23 | -3.70 | -0.15 | -0.78 | -3.70 |
| ss | 1.20 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 153 | 231.23 | 26 | -2.88 | +0.38 | -0.59 | -2.88 |
| ss | 1.20 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 156 | 225.15 | 25 | -2.21 | +1.14 | +0.32 | -2.21 |
| ss | 1.20 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 159 | 218.25 | 24 | -2.81 | +0.64 | -0.08 | -2.81 |
| ss | 1.20 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 152 | 231.09 | 27 | -1.18 | +1.96 | +0.90 | +1.96 |
| ss | 1.20 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 162 | 220.81 | 23 | +0.05 | +3.61 | +3.00 | +3.61 |
| ss | 1.20 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 153 | 227.74 | 26 | -1.39 | +1.85 | +0.90 | +1.85 |
| ss | 1.20 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 157 | 220.90 | 25 | -2.43 | +0.92 | +0.09 | -2.43 |
| ss | 1.20 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 157 | 223.33 | 25 | -1.04 | +2.29 | +1.44 | +2.29 |
| ss | 1.20 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 157 | 225.98 | 25 | -0.77 | +2.56 | +1.71 | +2.56 |
| ss | 1.20 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 163 | 215.87 | 23 | -0.40 | +3.14 | +2.51 | +3.14 |
| ss | 1.20 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 153 | 234.96 | 26 | -0.54 | +2.69 | +1.74 | +2.69 |
| ss | 1.20 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 155 | 225.23 | 25 | -2.76 | +0.60 | -0.24 | -2.76 |
| ss | 1.20 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 157 | 221.29 | 25 | -0.59 | +2.73 | +1.86 | +2.73 |
| ss | 1.20 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 156 | 228.17 | 25 | -2.58 | +0.78 | -0.02 | -2.58 |
| ss | 1.20 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 161 | 218.96 | 23 | -1.67 | +1.88 | +1.28 | +1.88 |
| ss | 1.20 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 150 | 234.48 | 27 | -2.09 | +1.07 | +0.04 | -2.09 |
| ss | 1.20 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 162 | 218.06 | 23 | -3.19 | +0.37 | -0.24 | -3.19 |
| ss | 1.32 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 161 | 299.57 | 23 | -1.80 | +1.40 | +0.76 | -1.80 |
| ss | 1.32 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 165 | 299.78 | 22 | -0.08 | +3.20 | +2.64 | +3.20 |
| ss | 1.32 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 168 | 280.15 | 21 | -2.55 | +0.86 | +0.42 | -2.55 |
| ss | 1.32 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 165 | 295.13 | 22 | -2.16 | +1.15 | +0.62 | -2.16 |
| ss | 1.32 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 158 | 304.04 | 24 | -3.02 | +0.10 | -0.69 | -3.02 |
| ss | 1.32 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 161 | 298.62 | 23 | -2.28 | +0.94 | +0.30 | -2.28 |
| ss | 1.32 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 163 | 291.40 | 23 | -0.88 | +2.30 | +1.63 | +2.30 |
| ss | 1.32 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 156 | 303.74 | 25 | -1.20 | +1.79 | +0.94 | +1.79 |
| ss | 1.32 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 166 | 294.71 | 22 | +1.61 | +5.06 | +4.48 | +5.06 |
| ss | 1.32 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 158 | 300.00 | 24 | -1.54 | +1.55 | +0.80 | +1.55 |
| ss | 1.32 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 161 | 294.02 | 23 | -2.89 | +0.32 | -0.35 | -2.89 |
| ss | 1.32 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 161 | 296.66 | 23 | -1.56 | +1.64 | +0.99 | +1.64 |
| ss | 1.32 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 161 | 299.28 | 23 | -1.34 | +1.85 | +1.20 | +1.85 |
| ss | 1.32 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 167 | 289.76 | 21 | -0.99 | +2.41 | +1.97 | +2.41 |
| ss | 1.32 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 157 | 308.11 | 25 | +1.24 | +4.32 | +3.42 | +4.32 |
| ss | 1.32 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 159 | 298.32 | 24 | -1.14 | +1.95 | +1.19 | +1.95 |
| ss | 1.32 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 162 | 294.62 | 23 | -1.17 | +2.02 | +1.36 | +2.02 |
| ss | 1.32 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 161 | 301.68 | 23 | -3.04 | +0.19 | -0.47 | -3.04 |
| ss | 1.32 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 165 | 292.65 | 22 | -0.06 | +3.22 | +2.65 | +3.22 |
| ss | 1.32 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 155 | 306.88 | 25 | -2.19 | +0.82 | -0.00 | -2.19 |
| ss | 1.32 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 166 | 291.99 | 22 | -1.60 | +1.71 | +1.16 | +1.71 |
| ff | 1.08 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 231 | 0.03 | 9 | +1.40 | +2.64 | -2.18 | +2.64 |
| ff | 1.08 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 236 | 0.02 | 9 | +4.69 | +6.04 | +0.97 | +6.04 |
| ff | 1.08 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 242 | 0.00 | 8 | +1.34 | +2.78 | -1.60 | +2.78 |
| ff | 1.08 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 238 | 0.01 | 9 | +3.86 | +5.20 | +0.27 | +5.20 |
| ff | 1.08 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 226 | 0.06 | 10 | +1.32 | +2.32 | -3.03 | -3.03 |
| ff | 1.08 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 232 | 0.02 | 9 | +1.50 | +2.76 | -2.06 | +2.76 |
| ff | 1.08 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 235 | 0.00 | 9 | +1.80 | +3.04 | -1.86 | +3.04 |
| ff | 1.08 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 225 | 0.07 | 10 | +1.13 | +2.13 | -3.22 | -3.22 |
| ff | 1.08 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 239 | 0.01 | 9 | +6.09 | +7.37 | +2.26 | +7.37 |
| ff | 1.08 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 226 | 0.04 | 10 | +1.83 | +2.84 | -2.57 | +2.84 |
| ff | 1.08 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 232 | 0.01 | 9 | +0.87 | +2.08 | -2.76 | -2.76 |
| ff | 1.08 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 232 | 0.01 | 9 | +2.63 | +3.92 | -0.96 | +3.92 |
| ff | 1.08 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 232 | 0.02 | 9 | +2.70 | +4.00 | -0.85 | +4.00 |
| ff | 1.08 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 241 | 0.00 | 8 | +2.53 | +4.05 | -0.30 | +4.05 |
| ff | 1.08 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 225 | 0.15 | 10 | +3.72 | +4.81 | -0.63 | +4.81 |
| ff | 1.08 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 229 | 0.02 | 10 | +3.47 | +4.54 | -0.95 | +4.54 |
| ff | 1.08 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 232 | 0.01 | 9 | +1.96 | +3.21 | -1.69 | +3.21 |
| ff | 1.08 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 231 | 0.04 | 9 | +0.39 | +1.61 | -3.14 | -3.14 |
| ff | 1.08 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 238 | 0.00 | 9 | +5.74 | +7.01 | +1.90 | +7.01 |
| ff | 1.08 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 221 | 0.15 | 11 | +3.41 | +4.24 | -1.77 | +4.24 |
| ff | 1.08 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 238 | 0.00 | 9 | +3.89 | +5.21 | +0.23 | +5.21 |
| ff | 1.20 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 239 | 201.74 | 9 | +5.63 | +7.10 | +4.97 | +7.10 |
| ff | 1.20 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 245 | 201.17 | 8 | +4.90 | +6.60 | +4.70 | +6.60 |
| ff | 1.20 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 251 | 178.33 | 7 | +1.62 | +3.42 | +1.82 | +3.42 |
| ff | 1.20 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 245 | 196.90 | 8 | +3.99 | +5.72 | +3.79 | +5.72 |
| ff | 1.20 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 234 | 205.49 | 9 | +1.76 | +3.19 | +1.15 | +3.19 |
| ff | 1.20 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 239 | 200.52 | 9 | +5.75 | +7.21 | +5.10 | +7.21 |
| ff | 1.20 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 243 | 191.90 | 8 | +1.76 | +3.37 | +1.54 | +3.37 |
| ff | 1.20 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 232 | 205.67 | 9 | +1.56 | +2.98 | +0.96 | +2.98 |
| ff | 1.20 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 248 | 197.50 | 8 | +6.18 | +7.84 | +6.01 | +7.84 |
| ff | 1.20 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 234 | 201.85 | 9 | +2.18 | +3.63 | +1.56 | +3.63 |
| ff | 1.20 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 239 | 194.89 | 9 | +5.06 | +6.55 | +4.38 | +6.55 |
| ff | 1.20 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 239 | 198.13 | 9 | +6.91 | +8.39 | +6.30 | +8.39 |
| ff | 1.20 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 239 | 201.13 | 9 | +6.97 | +8.46 | +6.37 | +8.46 |
| ff | 1.20 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 248 | 190.14 | 8 | +6.80 | +8.47 | +6.59 | +8.47 |
| ff | 1.20 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 233 | 211.10 | 9 | +4.13 | +5.68 | +3.52 | +5.68 |
| ff | 1.20 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 237 | 200.24 | 9 | +3.92 | +5.45 | +3.28 | +5.45 |
| ff | 1.20 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 240 | 196.20 | 8 | +2.11 | +3.74 | +1.91 | +3.74 |
| ff | 1.20 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 238 | 204.49 | 9 | +4.49 | +6.04 | +3.87 | +6.04 |
| ff | 1.20 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 245 | 193.30 | 8 | +5.84 | +7.48 | +5.62 | +7.48 |
| ff | 1.20 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 229 | 209.15 | 10 | +4.00 | +5.34 | +2.96 | +5.34 |
| ff | 1.20 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 247 | 192.79 | 8 | +4.05 | +5.78 | +3.83 | +5.78 |
| ff | 1.32 V | 0 | 1.0000 1.0000 1.0000 1.0000 | 245 | 291.62 | 8 | +4.54 | +5.98 | +3.92 | +5.98 |
| ff | 1.32 V | 1 | 1.0041 1.0099 1.0040 0.9844 | 249 | 291.66 | 8 | +8.07 | +9.49 | +7.45 | +9.49 |
| ff | 1.32 V | 2 | 1.0109 1.0054 0.9936 1.0070 | 256 | 268.55 | 7 | +4.74 | +6.34 | +4.51 | +6.34 |
| ff | 1.32 V | 3 | 1.0044 1.0035 1.0003 1.0066 | 251 | 287.80 | 7 | +2.08 | +3.63 | +1.91 | +3.63 |
| ff | 1.32 V | 4 | 0.9912 0.9980 0.9942 1.0072 | 238 | 294.16 | 9 | +4.87 | +6.11 | +3.82 | +6.11 |
| ff | 1.32 V | 5 | 1.0005 0.9965 0.9906 0.9969 | 244 | 290.68 | 8 | +4.67 | +6.10 | +4.05 | +6.10 |
| ff | 1.32 V | 6 | 1.0001 0.9967 1.0155 1.0121 | 248 | 281.47 | 8 | +4.88 | +6.29 | +4.22 | +6.29 |
| ff | 1.32 V | 7 | 0.9675 0.9773 0.9979 0.9949 | 237 | 294.19 | 9 | +4.66 | +5.91 | +3.61 | +5.91 |
| ff | 1.32 V | 8 | 1.0026 1.0026 1.0254 0.9867 | 252 | 288.80 | 7 | +4.56 | +6.19 | +4.39 | +6.19 |
| ff | 1.32 V | 9 | 0.9955 1.0245 1.0078 1.0080 | 239 | 289.93 | 9 | +5.34 | +6.54 | +4.27 | +6.54 |
| ff | 1.32 V | 10 | 0.9938 0.9802 1.0020 1.0013 | 245 | 284.38 | 8 | +4.18 | +5.61 | +3.55 | +5.61 |
| ff | 1.32 V | 11 | 0.9853 0.9918 0.9991 0.9887 | 244 | 288.01 | 8 | +5.94 | +7.28 | +5.29 | +7.28 |
| ff | 1.32 V | 12 | 0.9988 1.0011 1.0004 0.9939 | 245 | 290.92 | 8 | +6.00 | +7.35 | +5.37 | +7.35 |
| ff | 1.32 V | 13 | 1.0071 1.0107 1.0039 0.9902 | 254 | 280.99 | 7 | +5.83 | +7.37 | +5.63 | +7.37 |
| ff | 1.32 V | 14 | 1.0088 0.9940 1.0105 0.9871 | 237 | 300.60 | 9 | +7.30 | +8.51 | +6.32 | +8.51 |
| ff | 1.32 V | 15 | 1.0110 0.9998 0.9850 0.9962 | 241 | 289.75 | 8 | +2.65 | +4.02 | +2.05 | +4.02 |
| ff | 1.32 V | 16 | 1.0006 1.0033 0.9882 0.9867 | 244 | 286.17 | 8 | +5.27 | +6.65 | +4.62 | +6.65 |
| ff | 1.32 V | 17 | 1.0024 0.9944 1.0028 1.0091 | 243 | 294.80 | 8 | +3.30 | +4.70 | +2.71 | +4.70 |
| ff | 1.32 V | 18 | 0.9802 1.0031 1.0147 0.9964 | 251 | 283.73 | 7 | +4.48 | +6.12 | +4.30 | +6.12 |
| ff | 1.32 V | 19 | 0.9903 1.0090 1.0030 1.0108 | 234 | 297.20 | 9 | +3.20 | +4.39 | +2.20 | +4.39 |
| ff | 1.32 V | 20 | 0.9959 0.9822 0.9987 0.9947 | 251 | 283.70 | 7 | +2.79 | +4.36 | +2.61 | +4.36 |
