# Test-mode run time

A test-mode run simulates 13.4 us of the whole filter with the 100 MHz clock, the clocked comparator and the co-simulated counter. Device evaluation takes almost all of its time (52.4 s of 57.8 s of matrix load in ngspice's own figures for the first 1.5 us at ff). The number of time steps is set by the clock. Each edge of the clock source is a breakpoint after which ngspice restarts at a tenth of the step, and the default charge tolerance (chgtol = 1e-14 C) then holds the steps across the clock buffer and the comparator edges to a few ps. Between the edges the steps sit at the 0.5 ns tmax.

The test-mode deck now sets chgtol = 1e-13 C. The tran line and the saved nodes are unchanged. A test-mode run still takes more than the 3 CPU-minutes that the plan allows.

## Results

Each run is `signoff sim signoff/haygm.toml tm --corner CORNER`, timed with /usr/bin/time as user plus system time of the whole command, which includes the short ac run. The machine was shared, so the times carry some spread.

| Corner | CPU before (s) | CPU after (s) | count | f_osc_mhz before, after | x_amp_mvpp before, after | y_amp_mvpp before, after | match_err_pct before, after |
|---|---|---|---|---|---|---|---|
| tt | 595 | 369 | 189, 189 | 9.4406, 9.4405 | 431.0, 430.9 | 385.4, 385.3 | -0.001, -0.001 |
| ss | 629 | 363 | 144, 144 | 7.2092, 7.2092 | 281.2, 281.2 | 251.2, 251.2 | 2.147, 2.147 |
| ff | 568 | 342 | 231, 231 | 11.569, 11.569 | 576.9, 576.9 | 517.9, 517.9 | -1.253, -1.253 |

The count is identical at every corner, so match_err_pct and every trim code that follows from a count are unchanged. The thd bench at tt (`signoff sim signoff/haygm.toml thd --corner tt`, 5 mismatch samples) gives the same counts (173 to 202), codes and THD and gain figures before and after, and its CPU time fell from 76 to 40 min. f_osc_mhz moves by less than 0.01%, against the 0.5% of one count, and the swings by less than 0.1%, far inside what their use (the comparator's margin and the planned 100 to 200 mVpp) can resolve.

## What else was tried

These runs are the test-mode deck that the tm bench writes, run by hand with one setting changed. The CPU times are ngspice's own.

| Setting | Corner | Result |
|---|---|---|
| chgtol = 1e-12 | ff | count 231, 214 s |
| chgtol = 1e-12 | tt | count 289 against 189, with f_osc_mhz unchanged at 9.4403 |
| chgtol = 1e-12 | ss | stopped with 'timestep too small' at 5.29 us |
| chgtol = 1e-12, tmax 1 ns | tt, ss, ff | stopped with 'timestep too small' at 0.56, 0.81 and 4.36 us |
| chgtol = 1e-12, tmax 0.75 ns | ff | stopped with 'timestep too small' at 5.44 us |
| chgtol = 1e-11, tmax 1 ns | ff | count 233 against 231, 156 s |
| chgtol = 3e-13 | tt | count 189, 247 s |
| chgtol = 1e-13 | tt, ss, ff | counts 189, 144 and 231 (321, 345 and 372 s) |

On the first 1.5 us at ff, trtol (1 or 20), abstol and vntol, minbreak, and longer bridge and d_cosim delays left the step count unchanged, and method = trap saved 22%. Without the co-simulated counter the same window takes 42% less time and rejects a third as many steps. KLU would save at most the 3% that factoring takes.

A count that is wrong by 2 to 100 edges while f_osc_mhz is right shows that the counter gains edges once the steps around the clock edges grow. Keep chgtol at 1e-13 C or below, and check any further change of the solver settings against the count at all three corners.
