# Spectra of the model

The model's distortion comes from the cubic term g3 of its four transconductors, which the model bench reads from a dc sweep of one haygm_ota over +/-150 mV. The model is symmetric, so it makes no even harmonics, and it holds no other nonlinearity: output conductance, node capacitance and the CMFB are linear in it. These spectra therefore show what the cells' own compression gives, and the gap to the transistors is what the model leaves out.

## How it was run

`make model-spectra` ran 1.2 CPU-minutes and 34 s of wall time with -j 2 on commit 4bd9ad4. The model bench's block runs gave every parameter at each corner's own supply and temperature (tt 1.2 V and 27 C, ss 1.08 V and -40 C, ff 1.32 V and 105 C, on the merged extraction of the drawn core), at the code in the table below, which HAYGM_MODEL_CODE passed to the bench. Y is loaded with the next stage's capacitance from the same block run, and the input comes through 1 kOhm a side at 0.85 V common mode, as in the thd bench.

| Corner | Supply (V) | Temperature (C) | Code | Source of the code | g (uS) | g3 (A/V^3) |
|---|---|---|---|---|---|---|
| tt | 1.2 | 27 | 15 | trimmed code of the grid trim, draw 0 (count 194) | 345.37 | 1.081e-04 |
| ss | 1.08 | -40 | 27 | trimmed code of the grid trim, draw 0 (count 152) | 360.62 | 3.868e-05 |
| ff | 1.32 | 105 | 8 | trimmed code of the grid trim, draw 0 (count 245) | 323.34 | 1.088e-04 |

| Block runs | Wall (s) | Exit |
|---|---|---|
| `HAYGM_MODEL_CODE=8 signoff sim signoff/haygm.toml model --corner ff --out build/model_records/spectra/blocks_code8 -j 1` | 9 | 0 |
| `HAYGM_MODEL_CODE=15 signoff sim signoff/haygm.toml model --corner tt --out build/model_records/spectra/blocks_code15 -j 1` | 9 | 0 |
| `HAYGM_MODEL_CODE=27 signoff sim signoff/haygm.toml model --corner ss --out build/model_records/spectra/blocks_code27 -j 1` | 10 | 0 |

Every tone starts at zero phase and is read over whole periods after 3 us, from an unwindowed FFT (measure.harmonics and measure.intermodulation), with transient steps of at most 0.5 ns. The same runs at tt with g3 = 0 show the numerical floor.

## Harmonics at 1 MHz

A 1 MHz tone of the given differential amplitude at the source, 5 periods. Levels are in dBc.

| Corner | Code | mVpp | HD2 | HD3 | HD4 | HD5 | HD6 | HD7 | HD8 | HD9 | HD10 | THD |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | 200 | below -200 | -70.0 | below -200 | -123.5 | below -200 | -177.2 | below -200 | below -200 | below -200 | -70.0 |
| tt | 15 | 400 | below -200 | -57.8 | below -200 | -99.2 | below -200 | -140.8 | below -200 | -181.3 | below -200 | -57.8 |
| ss | 27 | 200 | below -200 | -79.0 | below -200 | -142.1 | below -200 | below -200 | below -200 | below -200 | below -200 | -79.0 |
| ss | 27 | 400 | below -200 | -66.9 | below -200 | -118.0 | below -200 | -169.2 | below -200 | below -200 | below -200 | -66.9 |
| ff | 8 | 200 | below -200 | -69.5 | below -200 | -122.3 | below -200 | -175.3 | below -200 | below -200 | below -200 | -69.5 |
| ff | 8 | 400 | below -200 | -57.3 | below -200 | -98.0 | below -200 | -138.8 | below -200 | -178.0 | below -200 | -57.3 |
| tt, g3 = 0 | 15 | 600 | below -200 | -197.2 | below -200 | -191.7 | below -200 | -197.2 | below -200 | below -200 | below -200 | -189.5 |

Made by `make model-spectra` (model/spectra.py) on commit 4bd9ad4.

## Two-tone intermodulation

Two equal tones at 1.9 and 2.1 MHz, whose sum has the given peak-to-peak amplitude at the source, so each tone is half of it. IM3 is the larger product at 1.7 or 2.3 MHz against the mean tone at the output, over 1 period of 100 kHz.

| Corner | Code | Sum (mVpp) | Each tone at the output (mVpp) | IM3 (dBc) |
|---|---|---|---|---|
| tt | 15 | 200 | 96.8 | -74.6 |
| tt | 15 | 400 | 193.4 | -62.4 |
| ss | 27 | 200 | 96.0 | -83.5 |
| ss | 27 | 400 | 191.9 | -71.4 |
| ff | 8 | 200 | 96.7 | -74.1 |
| ff | 8 | 400 | 193.3 | -61.9 |
| tt, g3 = 0 | 15 | 400 | 193.5 | -195.7 |

Made by `make model-spectra` (model/spectra.py) on commit 4bd9ad4.

## Against the transistors

The transistors' figures are the thd bench's (trimmed, mismatch sample 1 of each corner, extracted core), as given for this comparison. At 400 mVpp only the worst corner's figure was given. The model has no mismatch.

| Corner | mVpp | THD, transistors (dBc) | THD, model (dBc) | Model minus transistors (dB) |
|---|---|---|---|---|
| tt | 200 | -57.52 | -70.03 | -12.5 |
| tt | 400 |  | -57.83 |  |
| ss | 200 | -52.53 | -79.01 | -26.5 |
| ss | 400 | -47.57 | -66.91 | -19.3 |
| ff | 200 | -61.95 | -69.53 | -7.6 |
| ff | 400 |  | -57.31 |  |

Made by `make model-spectra` (model/spectra.py) on commit 4bd9ad4.

At 200 mVpp the model's THD lies 7.6 to 26.5 dB below the transistors', so a plot of the sweep below shows the cells' cubic term (g3 in the first table), not the filter's THD. Use the transistors' thd bench for any limit.

## THD against amplitude

doc/model_thd_sweep.csv holds THD and gain at 1 MHz from 50 to 600 mVpp in steps of 25 mVpp at each corner, for the datasheet's plot. A failed run stays in it as a row with its reason and no figure.

| mVpp | THD at tt (dBc) | THD at ss (dBc) | THD at ff (dBc) |
|---|---|---|---|
| 50 | -94.16 | -103.11 | -93.66 |
| 100 | -82.11 | -91.06 | -81.61 |
| 150 | -75.05 | -84.01 | -74.55 |
| 200 | -70.03 | -79.01 | -69.53 |
| 250 | -66.12 | -75.12 | -65.62 |
| 300 | -62.92 | -71.94 | -62.41 |
| 350 | -60.20 | -69.25 | -59.69 |
| 400 | -57.83 | -66.91 | -57.31 |
| 450 | -55.72 | -64.85 | -55.21 |
| 500 | -53.83 | -62.99 | -53.31 |
| 550 | -52.10 | -61.32 | -51.57 |
| 600 | -50.51 | -59.78 | -49.98 |

Made by `make model-spectra` (model/spectra.py) on commit 4bd9ad4.

## Failures

Every block run and every tone run finished.
