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

## Second round: the trapezoidal rule, a 1 ns tmax and the other long runs

The clean-clone CI run of 6d4c907 took 253.2 CPU-minutes against 150. By the run folders' times, the fifteen thd samples took about 140 of them (each a test-mode run to trim, about 6 minutes, and two tone runs of about 1.5 minutes), the six start-up runs (three in the start-up row, three in the start-up fault) about 74, and the three tm and three trim runs about 37.

These runs are the CI run's own decks (tm at tt unless named), run by hand with ngspice on an otherwise idle machine, one setting changed at a time; the times are user plus system time of the ngspice process.

| Change | CPU (s) | count | f_osc_mhz | x_amp_mvpp |
|---|---|---|---|---|
| none | 338 | 193 | 9.6702 | 209.02 |
| count bits kept digital, read by eprint, only done bridged | 335 | 193 | 9.6702 | 209.03 |
| tmax 1 ns | 330 | 193 | 9.6663 | 208.91 |
| method = trap | 293 | 193 | 9.6716 | 209.09 |
| method = trap, tmax 1 ns (tried in CI, dropped) | 279 | 193 | 9.6705 | 209.09 |
| same, ss | 277 | 144 (was 144) | 7.2195 (was 7.2194) | 119.54 (was 119.56) |
| same, ff | 237 | 238 (was 238) | 11.889 (was 11.888) | 272.15 (was 272.09) |
| same, counter's clock from a digital oscillator in place of the bridged clock | 275 | 193 | 9.6705 | 209.08 |
| same, no counter at all (a lower bound, no count) | 222 | none | 9.6703 | 209.12 |
| same, clock source a 100 MHz sine squared by the clock buffer | stopped with 'timestep too small' at 0.55 us | | | |
| same with gear | stopped at 0.22 us | | | |
| same with trap and tmax 0.5 ns | stopped at 2.53 us | | | |

With trap and a 1 ns tmax a run makes 67,000 accepted time points, about 50 a clock period, at 4.6 Newton iterations each, and loading the devices takes 87% of the time. The clock source's edges are breakpoints, and each sets the next steps to a tenth of its distance, so the step count follows the clock, not the oscillation. The co-simulated counter costs about 20% (the bound above), and neither the bridged count bits nor the bridged clock make that cost: it follows the counter's evaluation at each clock edge. A test-mode run therefore stays above the plan's 3 CPU-minutes, at about 4 to 4.7 with trap and about 5.5 to 6 with gear.

The CI run of 82c9511 on a clean clone used trap and the 1 ns tmax in every test-mode run. Two of them stopped with 'timestep too small': the trim bench's run at ff, 27 C (5.08 us) and the trim run of thd sample 5 at ff (3.89 us), both of which had finished with gear in the CI run of 6d4c907; the other nineteen gave the earlier counts. The test-mode deck is therefore back to gear and a 0.5 ns tmax, with chgtol = 1e-13 C (design note Test-mode runs that stop with 'timestep too small'). That run took 118.3 CPU-minutes in all, with its two stopped runs cut short.

The same chgtol and the trapezoidal rule in the thd bench's tone runs (tt sample 1, 200 mVpp): 94 s before, 89 s with trap alone, 57 s with both, and 65 s with chgtol = 1e-13 C and gear (on a busier machine), THD -57.52 dBc and gain -0.3159 dB in every case. The tone runs keep gear, like the test-mode deck, with chgtol = 1e-13 C. The start-up bench (tt) took 745 s with 20 us windows after each ramp and 10 us after the release; windows of 10 us and 8 us, each longer than the 5 us limit plus the 2 us of the final average, took 471 s with the same settle_us (2.437, 0 and 2.431 us), and a 5 ns tmax alone took 691 s (2.437, 0 and 2.429 us).

The clock was the start-up bench's cost. In normal mode the clock pin reaches only the comparator's clock gate, which tm holds shut, so the start-up bench now holds the pin low through its buffer and keeps the 20 us and 10 us windows. The same ss deck (short windows, 5 ns tmax) took 446 s with the 100 MHz clock and 17 s without it, and the full windows take 28 s with a 5 ns tmax and 131 s with 1 ns. settle_us with the held clock and a 5 ns tmax (`signoff sim signoff/haygm.toml startup --corner tt,ss,ff`) is 2.4325, 0 and 2.4269 us at tt, 3.6325, 0.2525 and 3.6305 us at ss and 2.0325, 0 and 2.0027 us at ff, against 2.4375, 0, 2.4312, 3.6352, 0.2532, 3.6317, 2.0347, 0 and 2.0037 us with the running clock in the CI run of 6d4c907. The start-up fault (XMS1 left out, on a copy) still fails the row: 10 us at tt and 16.2 us at ss.

The clean-clone CI run of 7b9e1fc, with gear in every test-mode run, chgtol = 1e-13 C in the tone runs and the start-up bench's clock pin held low, took 1657 s on 8 cores and 176.3 CPU-minutes (spec rows 1596 s, planted faults 28 s), against 253.2 for 6d4c907; every row gave the same worst figure as the earlier run except startup (settle_us 3.6325 us, was 3.6352). The 21 test-mode runs are now nearly all of it, and the row ci_cpu_budget stays in signoff/pending.

## Third round: the tone runs' clock and reltol

A clean-clone run of .ci/run on ddc8118 took 2061 s and 235.2 CPU-minutes on 8 cores of another machine of this kind, and 6573 s (109.6 of CI's 120 minutes) and 209.5 CPU-minutes held to two cores (`taskset -c 0,1`). One test-mode run of that commit (thd tt sample 1, by hand with `rusage all`) took 500 s, 89% of it in device evaluation, over 101,865 time points and 383,789 Newton iterations. KLU gave 482 s and reltol = 2e-3 436 s with the same count, and trtol = 20 changed nothing.

The tone runs of the thd bench now hold the clock pin low through its buffer, like the start-up bench. In normal mode the clock reaches only the comparator's gate, which tm holds shut, and the counter stays idle. The tone decks of the baseline run (`signoff sim signoff/haygm.toml thd`, tt with 5 samples, ss and ff sample 1) were rerun by hand with only the clock source changed. Each run then took about 15 s of CPU against about 52 s on the same loaded machine, and every figure is unchanged to the printed digit.

| Sample | thd_dbc, clock, held | gain_db, clock, held | thd400_dbc, clock, held | gain400_db, clock, held |
|---|---|---|---|---|
| tt 1 | -57.52, -57.52 | -0.3159, -0.3159 | -51.34, -51.34 | -0.3198, -0.3198 |
| ss 1 | -52.53, -52.53 | -0.3524, -0.3524 | -47.57, -47.57 | -0.3584, -0.3584 |
| ff 1 | -61.95, -61.95 | -0.3364, -0.3364 | -53.12, -53.12 | -0.3462, -0.3462 |

The thd bench at tt with the held clock and the reltol trial below (`signoff sim`, 5 samples) gave the baseline's counts, codes, THD and gain at both amplitudes on the four samples whose test-mode run finished, with tone runs of 16 to 17 s.

reltol = 2e-3 in the test-mode deck was tried on the tm bench at tt, ss and ff and the thd bench at tt with 5 samples (`signoff sim`, 8 runs at once). The runs that finished gave the baseline counts (tm 193 and 238 at tt and ff, thd 199, 187, 198 and 195), but tm at ss stopped with 'timestep too small' at 2.35 us and thd tt sample 3 at 10.6 us. Both finish at the default reltol of 1e-3, so the deck keeps it, although the runs that finished took about 255 s against about 345 s at 1e-3 on the same loaded machine.

| Run | Baseline count | Count with reltol = 2e-3 |
|---|---|---|
| tm tt | 193 | 193 |
| tm ss | 144 | stopped at 2.35 us |
| tm ff | 238 | 238 |
| thd tt samples 1 to 5 | 199, 187, 190, 198, 195 | 199, 187, stopped at 10.6 us, 198, 195 |

A clean clone of a1da2e9 under '/tmp/CI Run/HayGM', with an empty HOME and the read-only shared folder beside it, ran `taskset -c 0,1 bash .ci/run` in 4204 s of wall time and 132.4 CPU-minutes (spec rows 4095 s, planted faults 72 s, 140 tests passed). signoff/haygm.toml ended SIGNOFF OPEN with the same figures in every row as the 8-core run of 7b9e1fc, and signoff/haygm_core.toml SIGNOFF PASS. That is under the 150 CPU-minutes of the plan, so ci_cpu_budget left the pending list. The figure is from the two-core run. The 8-core figure of a1da2e9 was not measured here, and it can be higher, since ddc8118 took 235.2 CPU-minutes on 8 cores of another machine of this kind against 209.5 on two.

## Fourth round: the regulated swing

The decks are those that `signoff sim signoff/haygm.toml tm --corner tt,ss,ff -j 3` wrote on a9757c1 with the amplitude loop in the working tree. That loop lacks the four transistors on vc that a6c2295 added when it committed the loop. Each deck was rerun with `ngspice -b` in a copy of its folder with one setting changed, `rusage all` giving the accepted time points and Newton iterations and /usr/bin/time the CPU time (user plus system).

The machine was shared, and the three runs of one baseline deck differ by up to 21% in CPU time. The time points and iterations repeat exactly, so the savings below are taken from the iterations. Where a CPU cell holds more than one value, the deck was run again, and the last value comes from a paired run, in which the baseline and both candidates of one corner ran at the same time.

The baseline at tt stopped with 'timestep too small' at 13.10 us, 0.45 ns after a rising clock edge at which X was within 1.5 mV of zero, so the comparator's latch regenerated from almost nothing (design note Test-mode runs that stop with 'timestep too small'). The tm bench then reran the deck at a 0.25 ns tmax and counted 207. That deck, run by hand, took 494 s, so the test-mode runs at tt cost about twice those at ss and ff. The 375,171 iterations to the stop scale to 383,700 for the whole run, and the savings at tt are taken against that figure.

ngspice sets trtol to 1 in every circuit with XSPICE devices and says so in the log ('Reducing trtol to 1 for xspice 'A' devices'). `option trtol` therefore leaves this deck unchanged, and trtol = 1 was not run because it is the value already in use. `set xtrtol=N` does change the value, and it was run with 3, 7 and 10.

| Setting | Corner | CPU (s) | Time points | Iterations | count | x_amp_mvpp | Result |
|---|---|---|---|---|---|---|---|
| none (gear, tmax 0.5 ns) | tt | 527, 441, 449 | 85,726 | 375,171 | none | none | stopped at 13.10 us |
| none, tmax 0.25 ns (the bench's rerun) | tt | 494 | 108,285 | 421,723 | 207 | 160.1 | finished |
| none | ss | 530, 438, 460 | 85,249 | 405,456 | 160 | 152.5 | finished |
| none | ff | 521, 447, 447 | 87,282 | 390,354 | 245 | 190.1 | finished |
| reltol = 2e-3 | tt | 446, 383 | 74,978 | 306,893 | 207 | 160.1 | same count, 20% fewer iterations |
| reltol = 2e-3 | ss | 405, 387 | 73,205 | 339,120 | 160 | 152.4 | same count, 16% fewer |
| reltol = 2e-3 | ff | 374, 358 | 74,215 | 315,870 | 245 | 189.8 | same count, 19% fewer |
| reltol = 1.5e-3 | tt | 404 | 79,688 | 333,009 | 207 | 160.1 | same count, 13% fewer, rejected for ss |
| reltol = 1.5e-3 | ss | 43 | 7,330 | 34,139 | none | none | stopped at 1.29 us, rejected |
| reltol = 1.5e-3 | ff | 404 | 80,025 | 344,291 | 245 | 189.9 | same count, 12% fewer, f_osc_mhz unreadable |
| method = trap | tt | 403, 395 | 74,959 | 321,169 | 207 | 160.3 | same count, 16% fewer |
| method = trap | ss | 410, 405 | 73,062 | 357,876 | 160 | 152.5 | same count, 12% fewer |
| method = trap | ff | 355, 350 | 74,886 | 302,608 | 245 | 190.2 | same count, 22% fewer |
| tmax 0.75 ns | tt | 454 | 81,201 | 365,566 | 207 | 160.2 | same count, 5% fewer |
| tmax 0.75 ns | ss | 485 | 80,143 | 393,582 | 160 | 152.5 | same count, 3% fewer |
| tmax 0.75 ns | ff | 447 | 81,591 | 376,926 | 245 | 190.1 | same count, 3% fewer |
| tmax 1 ns | tt | 470 | 79,106 | 367,590 | 207 | 160.2 | same count, 4% fewer |
| tmax 1 ns | ss | 481 | 77,597 | 388,125 | 160 | 152.5 | same count, 4% fewer |
| tmax 1 ns | ff | 483 | 79,020 | 372,339 | 245 | 190.0 | same count, 5% fewer |
| option trtol = 10 | tt | 440 | 85,726 | 375,171 | none | none | no change, stopped at 13.10 us |
| set xtrtol = 10 | tt | 171 | 29,230 | 144,725 | none | none | stopped at 6.48 us, rejected |
| set xtrtol = 7 | tt | 360 | 62,362 | 303,540 | 207 | 160.1 | same count, 21% fewer, rejected for ss |
| set xtrtol = 7 | ss | 63 | 9,316 | 49,754 | none | none | stopped at 2.07 us, rejected |
| set xtrtol = 7 | ff | 355 | 62,111 | 282,749 | 245 | 190.0 | same count, 28% fewer, rejected for ss |
| set xtrtol = 3 | tt | 348 | 70,071 | 294,381 | 207 | 160.2 | same count, 23% fewer, rejected for ss |
| set xtrtol = 3 | ss | 124 | 20,247 | 101,473 | none | none | stopped at 4.00 us, rejected |
| set xtrtol = 3 | ff | 379 | 70,563 | 314,069 | 245 | 190.1 | same count, 20% fewer, rejected for ss |
| clock source edges 150 ps | tt | 447 | 84,599 | 366,554 | 207 | 160.2 | same count, 4% fewer |
| clock source edges 150 ps | ss | 439 | 84,036 | 382,385 | 160 | 152.5 | same count, 6% fewer |
| clock source edges 150 ps | ff | 467 | 88,026 | 414,231 | 245 | 190.1 | same count, 6% more |
| clock source edges 200 ps | tt | 474 | 84,892 | 392,823 | 207 | 160.2 | same count, 2% more |
| option minbreak = 150p | tt | 465 | 85,726 | 375,171 | none | none | no change, stopped at 13.10 us |
| .option klu | tt | 418 | 87,674 | 382,444 | 207 | 160.2 | same count, 0.3% fewer |
| reltol = 2e-3 and trap together | tt | 341 | 66,078 | 293,111 | 207 | 160.3 | same count, 24% fewer, rejected for ss and ff |
| reltol = 2e-3 and trap together | ss | 94 | 14,183 | 74,620 | none | none | stopped at 2.92 us, rejected |
| reltol = 2e-3 and trap together | ff | 87 | 18,197 | 79,482 | none | none | stopped at 3.63 us, rejected |

The slower clock edges keep the middle of each edge at 1.05 ns and 6.05 ns into the period and leave the buffer as it is. They change little because the breakpoints are not what sets most steps. A period of the baseline holds about 65 time points, 20 of them in the 0.5 ns after each clock edge, and most of those come after the source's edge has ended, where the truncation error of the clock buffer and the comparator holds the step to 15 to 40 ps. set xtrtol = 7 halves those steps, which is why it saves the most. KLU replaces Sparse 1.3, which the deck uses by default, but factoring and solving take only 7% of a run. maxord = 2 was not run, because it is the default and ngspice raises the order of gear only from 1 to 2 after a breakpoint. `.option noinit` only suppresses the printout of the initial solution and was not run either.

The reltol = 1.5e-3 run at ff accepted two time points less than 1 fs apart at 10.036 us, on the breakpoint where the clock source starts to fall, and wrdata prints them alike at ten digits. `measure.read_wrdata` rejects that scale as not strictly increasing, so the tm bench would have failed the run although its count was right. Any setting can produce such a pair, so test_mode_figures should drop a repeated time point before it takes the frequency.

On db65aa7, which commits the loop with the four transistors on vc, the same `signoff sim` command finished all three corners at 0.5 ns with counts 207, 160 and 245. Its decks, run three at a time in the same way, gave the following.

| Setting | Corner | CPU (s) | Time points | Iterations | count | x_amp_mvpp | Result |
|---|---|---|---|---|---|---|---|
| none | tt | 466 | 87,688 | 382,350 | 207 | 160.4 | finished |
| none | ss | 467 | 85,221 | 405,316 | 160 | 152.5 | finished |
| none | ff | 468 | 87,272 | 393,971 | 245 | 190.4 | finished |
| reltol = 2e-3 | tt | 387 | 74,971 | 306,909 | 207 | 160.3 | same count, 20% fewer |
| reltol = 2e-3 | ss | 380 | 73,192 | 338,686 | 160 | 152.4 | same count, 16% fewer |
| reltol = 2e-3 | ff | 430 | 74,198 | 319,557 | 245 | 190.1 | same count, 19% fewer |
| method = trap | tt | 403 | 74,962 | 321,139 | 207 | 160.5 | same count, 16% fewer |
| method = trap | ss | 93 | 16,489 | 83,314 | none | none | stopped at 3.06 us, rejected |
| method = trap | ff | 374 | 74,858 | 306,139 | 245 | 190.4 | same count, 22% fewer |

Of the settings that save more than 10%, only reltol = 2e-3 finishes with the same count at tt, ss and ff on both versions of the loop. It saves 16 to 20% of the Newton iterations, and in the paired runs of a9757c1 16 to 20% of the CPU time, from 7.5 to 7.7 CPU-minutes a run to 6.0 to 6.5 on this machine. The tmax, clock-edge and KLU settings keep the counts but save 6% or less, trtol and minbreak change nothing, and xtrtol, reltol = 1.5e-3 and trap, alone or with reltol = 2e-3, each stop a run. A stop depends on where the run's own trajectory puts a zero crossing of X on a clock edge, and each setting moves those crossings: the baseline stops at tt on a9757c1 but not on db65aa7, reltol = 1.5e-3 stops at ss where 2e-3 does not, and the third round saw reltol = 2e-3 stop tm at ss and thd tt sample 3. Before the test-mode deck takes reltol = 2e-3, run CI with it and check that all 21 test-mode runs finish at 0.5 ns with the counts of the present deck.

test_mode_figures now drops a time point that prints like the one before it. reltol = 2e-3 was then tried in CI: in the clean-clone run of 2e07169 the test-mode runs of thd ss sample 3 and tt sample 3 stopped with 'timestep too small' at the 0.5 ns step and went to the rerun, where the clean-clone run of db65aa7 at reltol = 1e-3 had finished all 21 test-mode runs at 0.5 ns. The deck stays at 1e-3. That run of db65aa7 took 2334 s and 198.8 CPU-minutes on 8 cores, with other simulations beside it only in its first minutes, against 161.2 for 7ca6426 before the amplitude loop. The loop adds 25 devices to every test-mode run, and a run now takes about 466 CPU-seconds at tt, ss and ff, where the third round measured about 345 s on a loaded machine.

## Fifth round: the bridges, the comparator's edges and the solver options

The deck is the tm bench's deck at tt from the clean-clone CI run of db65aa7 (count 207), run by hand with ngspice in a copy of its folder, seven at a time, `rusage all` giving the time points (accepted and rejected) and iterations; the CPU times are user plus system time on the loaded machine, so the iterations are the measure.

| Change | CPU (s) | Time points | Iterations | count | x_amp_mvpp |
|---|---|---|---|---|---|
| none | 408 | 100,453 | 381,903 | 207 | 160.39 |
| option bypass = 1 | 407 | 100,453 | 381,903 | 207 | 160.39 |
| abstol = 1e-10 | 381 | 100,416 | 360,002 | 207 | 159.90 |
| bridge delays 1 ps in and 1 ps through the counter | 408 | 101,378 | 384,854 | 207 | 160.39 |
| counter and its output bridge left out (the input bridge kept) | 401 | 99,848 | 380,528 | none | 160.39 |
| every XSPICE device left out (ngspice then keeps trtol = 7) | 313 | 64,074 | 302,395 | none | 160.25 |
| the counter's clock from a digital source whose edges fall on the clock source's breakpoints, clk not bridged | 410 | 99,935 | 377,663 | 207 | 160.39 |
| the comparator's output not bridged | 415 | 99,854 | 379,355 | 0 | 160.39 |
| chgtol = 3e-13 C | 291 | 69,271 | 551,204 | stopped at 12.52 us | |
| rshunt = 1e12 | 414 | 100,467 | 381,979 | 207 | 160.39 |
| rshunt = 1e12, set xtrtol = 7 | 328 | 64,613 | 302,605 | 207 | 160.25 (ss stops at 3.39 us) |

The XSPICE devices cost a third of the time points only through the trtol = 1 that ngspice sets for them: the bridges' events themselves, the bridged clock and the counter's evaluations change less than 1%. Each clock period holds about 65 accepted points: about 26 in the nanosecond after the rising edge, where the step falls to 5 to 40 ps while the comparator evaluates, about 25 after the falling edge, where it resets, and one a 0.5 ns step in between.

The comparator's edges were slowed in the same deck run to 3.2 us, counting the accepted points a clock period between 2 and 3 us: 64.8 as drawn, 61.2 with the four reset switches at 0.3u/0.5u, 64.4 with only the left and right reset switches so, 64.7 with the clock gate's driver XG3 at a quarter of its strength (0.5u/0.5u and 1u/0.5u), and 60.9 with both. Slower reset and clock-gate edges cut the points by 6% at most, while the evaluation itself (input pair, latch and their buffers) keeps its small steps, so the comparator was left as it is.

The same settings on the stopped decks are in the design note Test-mode runs that stop with 'timestep too small': every setting that cuts the iterations (xtrtol, chgtol, reltol, abstol, the trapezoidal rule) also moves where a run meets the NaN of a device evaluation, and stops runs that finished before. No change is kept. A test-mode run costs about 400 CPU-seconds, and with 21 of them .ci/run stays near the 198.8 CPU-minutes of the clean-clone CI run of db65aa7 (ci_cpu_budget stays in signoff/pending).

## On the view with fingers merged as m copies

Merging the fingers as m copies drops the dummies, and the loaded next stage adds a CMFB and a stand-in X node. On the machine of the clean-clone CI run of b1c20d7, two tm runs at tt side by side took 543 s on the view of ea19d1c and 521 s on the present one. In that CI run, with eight runs at a time, a test-mode run took 500 to 680 s, and the whole of .ci/run 255.8 CPU-minutes with 22 test-mode runs, one of them rerun at 0.25 ns.
