# Comparator offset against the test-mode swing

The clocked comparator squares the oscillation at X in test mode, so its offset shifts every decision and with it the count. The offset is held to half the least peak of the swing at X. Because the tm bench reports the swing peak to peak (x_amp_mvpp), the peak is x_amp_mvpp / 2 and the limit is x_amp_mvpp / 4 of the least run.

## How it was run

measure/comparator_offset.py wrote this file (`make comparator-offset`) from runs of the cells and benches of commit 13fc5eb.

`make comparator-offset` ran the tm bench and the comparator bench with mismatch at ff, ss (signoff sim, on the merged extraction of the drawn core). The tm bench gave a swing in 40 runs and the comparator bench an offset in 39 runs; 1 runs gave no figure. The comparator bench ramps the input difference slowly up and down, and its offset (offset_mv) is the mean of the two inputs at which the decision flips. The total offset of a corner is |mean| + 3 sigma over its samples.

## Results

| Corner | Comparator runs | Mean offset (mV) | Sigma (mV) | Total offset (mV) |
|---|---|---|---|---|
| ff | 19 | -0.621 | 6.014 | 18.662 |
| ss | 20 | -0.304 | 6.541 | 19.928 |

| Figure | Value | Bench and run |
|---|---|---|
| least x_amp_mvpp | 130.0 mVpp | tm, ss_sample_3 |
| half the least peak (x_amp_mvpp / 4) | 32.50 mV | tm, ss_sample_3 |
| worst total offset | 19.928 mV | comparator, ss |

The worst total offset meets the limit of half the least peak at X (19.928 mV against 32.50 mV) over the runs that gave a figure.

## Latch settling from the least input

X crosses the comparator's threshold at about 5 mV/ns in test mode, so in a count window of about 200 crossings one clock edge is expected to find X within 0.1 mV of the threshold. The comparator bench holds its input 0.1 mV beyond each flip point of its own ramp (offset and hysteresis included) and times the evaluation from the clock edge until the latch outputs are half the supply apart (t_latch_ns, the slower of the two directions). The limit is half the clock period, 5 ns, after which the reset starts.

| Corner | Comparator runs | Slowest t_latch_ns | Run |
|---|---|---|---|
| ff | 20 | 0.451 | ff_sample_4 |
| ss | 20 | 1.019 | ss_sample_12 |

The slowest latch settles in 1.019 ns (ss_sample_12), within the 5 ns limit, over the runs that gave a figure.

## Swing of every test-mode run

| Run | x_amp_mvpp |
|---|---|
| ff_sample_1 | 210.0 |
| ff_sample_10 | 198.1 |
| ff_sample_11 | 185.5 |
| ff_sample_12 | 221.4 |
| ff_sample_13 | 199.4 |
| ff_sample_14 | 202.3 |
| ff_sample_15 | 189.0 |
| ff_sample_16 | 157.8 |
| ff_sample_17 | 186.8 |
| ff_sample_18 | 185.3 |
| ff_sample_19 | 184.6 |
| ff_sample_2 | 193.0 |
| ff_sample_20 | 184.9 |
| ff_sample_3 | 161.8 |
| ff_sample_4 | 214.2 |
| ff_sample_5 | 184.9 |
| ff_sample_6 | 174.0 |
| ff_sample_7 | 193.8 |
| ff_sample_8 | 172.2 |
| ff_sample_9 | 201.6 |
| ss_sample_1 | 167.1 |
| ss_sample_10 | 157.4 |
| ss_sample_11 | 148.9 |
| ss_sample_12 | 170.9 |
| ss_sample_13 | 158.5 |
| ss_sample_14 | 161.5 |
| ss_sample_15 | 151.3 |
| ss_sample_16 | 132.3 |
| ss_sample_17 | 151.1 |
| ss_sample_18 | 148.3 |
| ss_sample_19 | 150.3 |
| ss_sample_2 | 152.9 |
| ss_sample_20 | 149.1 |
| ss_sample_3 | 130.0 |
| ss_sample_4 | 169.7 |
| ss_sample_5 | 150.3 |
| ss_sample_6 | 137.8 |
| ss_sample_7 | 152.0 |
| ss_sample_8 | 141.4 |
| ss_sample_9 | 159.2 |

## Runs that needed the finer step

These test-mode runs stopped with 'timestep too small' at the 0.5 ns step and finished only when the bench ran them again at the finer step. Their figures are kept above, and each is a listed miss.

| Run | Step of the rerun |
|---|---|
| tm ss_sample_9 | 0.25n |

## Runs that gave no figure

These runs are failures, not skipped samples: the budget is not met while any of them stands, since their swing is unknown.

| Run | Reason |
|---|---|
| comparator ff_sample_16 | Error: measure  t_down  when(WHEN) : out of interval |
