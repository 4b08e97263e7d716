# Comparator offset against the test-mode swing

The clocked comparator squares the oscillation at X in test mode, so its offset shifts every decision and with it the count. The offset is held to half the least peak of the swing at X. Because the tm bench reports the swing peak to peak (x_amp_mvpp), the peak is x_amp_mvpp / 2 and the limit is x_amp_mvpp / 4 of the least run.

## How it was run

measure/comparator_offset.py wrote this file (`make comparator-offset`) from runs of the cells and benches of commit a017c06.

`make comparator-offset` ran the tm bench and the comparator bench with mismatch at ff, ss (signoff sim, on the merged extraction of the drawn core). The tm bench gave a swing in 33 runs and the comparator bench an offset in 39 runs; 8 runs gave no figure. The comparator bench ramps the input difference slowly up and down, and its offset (offset_mv) is the mean of the two inputs at which the decision flips. The total offset of a corner is |mean| + 3 sigma over its samples.

## Results

| Corner | Comparator runs | Mean offset (mV) | Sigma (mV) | Total offset (mV) |
|---|---|---|---|---|
| ff | 19 | -0.621 | 6.014 | 18.662 |
| ss | 20 | -0.304 | 6.541 | 19.928 |

| Figure | Value | Bench and run |
|---|---|---|
| least x_amp_mvpp | 4.7 mVpp | tm, ss_sample_2 |
| half the least peak (x_amp_mvpp / 4) | 1.18 mV | tm, ss_sample_2 |
| worst total offset | 19.928 mV | comparator, ss |

The worst total offset misses the limit of half the least peak at X (19.928 mV against 1.18 mV) over the runs that gave a figure.

## Swing of every test-mode run

| Run | x_amp_mvpp |
|---|---|
| ff_sample_1 | 398.8 |
| ff_sample_10 | 380.2 |
| ff_sample_11 | 380.0 |
| ff_sample_12 | 402.3 |
| ff_sample_13 | 345.6 |
| ff_sample_14 | 372.1 |
| ff_sample_15 | 365.6 |
| ff_sample_16 | 373.7 |
| ff_sample_17 | 367.9 |
| ff_sample_18 | 389.8 |
| ff_sample_19 | 382.5 |
| ff_sample_2 | 351.9 |
| ff_sample_20 | 380.9 |
| ff_sample_3 | 364.3 |
| ff_sample_4 | 374.3 |
| ff_sample_5 | 372.8 |
| ff_sample_6 | 366.8 |
| ff_sample_7 | 372.3 |
| ff_sample_8 | 369.5 |
| ff_sample_9 | 377.5 |
| ss_sample_1 | 79.6 |
| ss_sample_10 | 40.9 |
| ss_sample_11 | 37.9 |
| ss_sample_16 | 35.7 |
| ss_sample_17 | 26.4 |
| ss_sample_19 | 69.4 |
| ss_sample_2 | 4.7 |
| ss_sample_20 | 64.4 |
| ss_sample_3 | 15.7 |
| ss_sample_5 | 30.5 |
| ss_sample_6 | 17.6 |
| ss_sample_7 | 28.5 |
| ss_sample_9 | 56.8 |

## Runs that gave no figure

These runs are failures, not skipped samples: the budget is not met while any of them stands, since their swing is unknown.

| Run | Reason |
|---|---|
| comparator ff_sample_16 | Error: measure  t_down  when(WHEN) : out of interval |
| tm ss_sample_12 | tm bench failed: ngspice failed on test_mode.sp (exit 1); see /work/main/build/comparator_offset/tm/spec/tm/ss_sample_12/test_mode.log |
| tm ss_sample_13 | tm bench failed: ngspice failed on test_mode.sp (exit 1); see /work/main/build/comparator_offset/tm/spec/tm/ss_sample_13/test_mode.log |
| tm ss_sample_14 | tm bench failed: ngspice failed on test_mode.sp (exit 1); see /work/main/build/comparator_offset/tm/spec/tm/ss_sample_14/test_mode.log |
| tm ss_sample_15 | tm bench failed: ngspice failed on test_mode.sp (exit 1); see /work/main/build/comparator_offset/tm/spec/tm/ss_sample_15/test_mode.log |
| tm ss_sample_18 | tm bench failed: ngspice failed on test_mode.sp (exit 1); see /work/main/build/comparator_offset/tm/spec/tm/ss_sample_18/test_mode.log |
| tm ss_sample_4 | tm bench failed: ngspice failed on test_mode.sp (exit 1); see /work/main/build/comparator_offset/tm/spec/tm/ss_sample_4/test_mode.log |
| tm ss_sample_8 | tm bench failed: ngspice failed on test_mode.sp (exit 1); see /work/main/build/comparator_offset/tm/spec/tm/ss_sample_8/test_mode.log |
