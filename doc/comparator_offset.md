# Comparator offset against the test-mode swing

The clocked comparator squares the oscillation at X in test mode, so its offset shifts every decision and with it the count. The offset is held to half the least peak of the swing at X. Because the tm bench reports the swing peak to peak (x_amp_mvpp), the peak is x_amp_mvpp / 2 and the limit is x_amp_mvpp / 4 of the least run.

## How it was run

measure/comparator_offset.py wrote this file (`make comparator-offset`) from runs of the cells and benches of commit 6edbcde.

`make comparator-offset` ran the tm bench and the comparator bench with mismatch at ff, ss (signoff sim, on the merged extraction of the drawn core). The tm bench gave a swing in 33 runs and the comparator bench an offset in 39 runs; 8 runs gave no figure. The comparator bench ramps the input difference slowly up and down, and its offset (offset_mv) is the mean of the two inputs at which the decision flips. The total offset of a corner is |mean| + 3 sigma over its samples.

## Results

| Corner | Comparator runs | Mean offset (mV) | Sigma (mV) | Total offset (mV) |
|---|---|---|---|---|
| ff | 19 | -0.621 | 6.014 | 18.662 |
| ss | 20 | -0.304 | 6.541 | 19.928 |

| Figure | Value | Bench and run |
|---|---|---|
| least x_amp_mvpp | 110.9 mVpp | tm, ss_sample_15 |
| half the least peak (x_amp_mvpp / 4) | 27.73 mV | tm, ss_sample_15 |
| worst total offset | 19.928 mV | comparator, ss |

The worst total offset meets the limit of half the least peak at X (19.928 mV against 27.73 mV) over the runs that gave a figure.

## Swing of every test-mode run

| Run | x_amp_mvpp |
|---|---|
| ff_sample_1 | 268.0 |
| ff_sample_10 | 269.7 |
| ff_sample_12 | 267.0 |
| ff_sample_13 | 265.8 |
| ff_sample_14 | 263.9 |
| ff_sample_15 | 268.8 |
| ff_sample_16 | 268.9 |
| ff_sample_17 | 275.6 |
| ff_sample_18 | 268.7 |
| ff_sample_19 | 272.6 |
| ff_sample_2 | 270.0 |
| ff_sample_20 | 279.3 |
| ff_sample_3 | 280.0 |
| ff_sample_4 | 265.3 |
| ff_sample_5 | 280.1 |
| ff_sample_6 | 280.5 |
| ff_sample_7 | 281.0 |
| ff_sample_8 | 269.0 |
| ff_sample_9 | 277.7 |
| ss_sample_1 | 112.9 |
| ss_sample_10 | 116.1 |
| ss_sample_11 | 121.9 |
| ss_sample_12 | 111.2 |
| ss_sample_15 | 110.9 |
| ss_sample_18 | 115.1 |
| ss_sample_2 | 122.3 |
| ss_sample_20 | 132.9 |
| ss_sample_4 | 113.8 |
| ss_sample_5 | 132.4 |
| ss_sample_6 | 127.7 |
| ss_sample_7 | 134.1 |
| ss_sample_8 | 118.0 |
| ss_sample_9 | 132.7 |

## Runs that gave no figure

These runs are failures, not skipped samples: the budget is not met while any of them stands, since their swing is unknown.

| Run | Reason |
|---|---|
| comparator ff_sample_16 | Error: measure  t_down  when(WHEN) : out of interval |
| tm ff_sample_11 | tm bench failed: ngspice failed on test_mode.sp (exit 1); see build/comparator_offset/tm/spec/tm/ff_sample_11/test_mode.log |
| tm ss_sample_13 | tm bench failed: ngspice failed on test_mode.sp (exit 1); see build/comparator_offset/tm/spec/tm/ss_sample_13/test_mode.log |
| tm ss_sample_14 | tm bench failed: ngspice failed on test_mode.sp (exit 1); see build/comparator_offset/tm/spec/tm/ss_sample_14/test_mode.log |
| tm ss_sample_16 | tm bench failed: ngspice failed on test_mode.sp (exit 1); see build/comparator_offset/tm/spec/tm/ss_sample_16/test_mode.log |
| tm ss_sample_17 | tm bench failed: ngspice failed on test_mode.sp (exit 1); see build/comparator_offset/tm/spec/tm/ss_sample_17/test_mode.log |
| tm ss_sample_19 | tm bench failed: ngspice failed on test_mode.sp (exit 1); see build/comparator_offset/tm/spec/tm/ss_sample_19/test_mode.log |
| tm ss_sample_3 | tm bench failed: ngspice failed on test_mode.sp (exit 1); see build/comparator_offset/tm/spec/tm/ss_sample_3/test_mode.log |
