# Test-mode runs that stop with 'timestep too small'

`make comparator-offset` ran the tm bench on 20 mismatch samples at ss and at ff (extracted core). All 20 ff samples finished, but 7 of the 20 ss samples (4, 8, 12, 13, 14, 15 and 18) stopped with 'Timestep too small' between 0.53 and 11.3 us, and `make crossings` saw the same stop at ss_hot (7.4 us), ff_low_supply (6.1 us) and ss_fast_passives (9.1 us), and at the first time point at ss_high_supply. The nominal tt, ss and ff runs and the five ss samples of the sign-off run finish.

Cause, as far as it is known: the deck sets chgtol = 1e-13 C to keep a run near 6 to 10 CPU-minutes (design note Test-mode run time), and that note already found that 1e-12 C stopped ss runs the same way. The steps that collapse come after clock edges while the comparator and the co-simulated counter switch.

Tried, each on the saved deck of a failing run, run by hand with ngspice:

| Change | Run | Result |
|---|---|---|
| chgtol = 1e-14 C | ss sample 14, first 2 us | passes the stop at 0.53 us |
| gmin = 1e-11 | ss sample 14, first 2 us | passes the stop at 0.53 us |
| rshunt = 1e12 (1 pS a node) | ss sample 14, first 2 us | passes the stop at 0.53 us |
| rshunt = 1e12, whole run | ss samples 4, 8, 12, 13, 18; tt; ff | finish; counts at tt and ff unchanged (193, 236) |
| rshunt = 1e12, whole run | ss sample 15 and the nominal ss | stop at 8.2 and 5.4 us; the nominal ss finished before |

rshunt was therefore not kept in the tm bench: it moves the stop to other runs, the nominal ss among them. The remedy is still open (pending row test_mode_convergence). chgtol = 1e-14 C, the default, is the next candidate; it costs about 60% more CPU time a run, which the CI budget does not have, so it needs the count checked at every corner and a cheaper part elsewhere.

## Second round, with the degenerated tail and the trapezoidal test-mode deck

These runs used the trapezoidal rule and a 1 ns tmax, which the test-mode deck has since dropped (design note Test-mode run time); with gear and a 0.5 ns tmax the same samples have not been rerun.

`make comparator-offset` on commit 6edbcde (tm deck with method = trap, chgtol = 1e-13 C, tmax 1 ns) finished 14 of 20 ss and 19 of 20 ff test-mode runs; ss samples 3, 13, 14, 16, 17 and 19 and ff sample 11 stopped with 'timestep too small' between 1.40 and 10.2 us, and one ff comparator run (sample 16, gear with reltol 1e-4, no counter) stopped at node clkmid of its clock buffer. `make crossings` on the same commit saw the stop at ss_hot, ff_low_supply and ss_fast_passives; ss_high_supply, which stopped at its first time point before, now finishes. The nominal tt, ss and ff runs finish.

Each stop ends with the step cut to 1.25e-21 s. In ss sample 14 (stop at 1.40166 us, 0.66 ns after a clock edge) every node was written for the last 12 ns: the comparator's latch sits near 0.5 V on both sides, regenerating slowly from a small input, and the buffer node latpb and the PSP instances' internal gate nodes swing back and forth by tens of mV from one step to the next, the ringing of the trapezoidal rule on a stiff node.

Tried, each on the saved deck of ss sample 14 run to 2 us unless named:

| Change | Result |
|---|---|
| gmin = 1e-11 | stops at 1.40166 us, as before |
| itl4 = 100 | stops at 1.40166 us |
| bridge delays 100 ps in, 1 ns through the counter, or 200 ps edges out | stops at 1.40166 us |
| no counter at all | stops at 0.50 us |
| chgtol = 1e-14 C | passes 2 us, at 2.1 times the CPU time |
| method = gear | passes 2 us, at 1.45 times the CPU time |
| rshunt = 1e12 | passes 2 us, at 1.3 times the CPU time |
| xmu = 0.45, 0.3 (trapezoidal rule damped) | passes 2 us; xmu = 0.1 stops at 1.10 us |
| xmu = 0.45, whole runs of the seven failing samples and the nominal corners | 3 of 7 samples finish; the nominal ff now stops at 4.8 us, and the swing falls from 209 to 191 mVpp at tt and from 119.5 to 111.7 at ss, so the damping reaches the oscillation itself |
| rshunt = 1e12, whole runs of four failing samples and the nominal ss | ss samples 3 and 16 finish; ff sample 11 and ss sample 19 still stop, and the nominal ss now stops at 9.1 us |

None of these is kept: each either moves the stop to other runs or costs the CPU time that the CI budget lacks. The stop does not depend on the counter or its bridges. gear and chgtol = 1e-14 C remain the candidates, each to be run whole on every failing sample with the count checked at every corner, once a cheaper part elsewhere pays for them.

## After the Q centring

With gate oxide at Y (design note Q centred on Butterworth) the tm run at ss, -40 C stopped with 'timestep too small' at 5.14 us, where the latch regenerates from 0.5 mV at X. A run saving the comparator's nodes with a 0.05 ns step passed that point, and the latch had resolved to 0.63 and 0.36 V 0.6 ns after the clock edge. Four settings were tried on the stopped deck from the sign-off run:

| Setting | Result at ss | CPU time |
|---|---|---|
| tmax 0.25 ns | finished, count 162, f_osc 8.0796 MHz | not recorded |
| tmax 0.4 ns | finished, count 162, f_osc 8.0791 MHz | 410 s |
| vntol = 1e-5 V | finished, count 162, f_osc 8.0788 MHz | 393 s |
| maxord = 2, or trtol = 3 | stopped at 5.14 us, the same point | 162 s to the stop |

vntol = 1e-5 V gave the same counts at tt (209) and ff (246) as the default, in 368 and 375 s against 371 and 379 s, so the deck keeps it.

With the CMFB target offset added, the thd bench's test-mode run at ss sample 4 stopped at 0.82 us in the clean-clone CI run of 80fb7da, where the oscillation is still growing and the comparator decides on a small input at every clock edge. The same deck with a 0.25 ns step finished (count 173, 382 CPU-seconds), and so the bench now reruns a stopped test-mode transient once at 0.25 ns and keeps the stopped run's log beside it. A run that stops twice fails. The rerun costs time only where a run stops. On the ss deck the 0.25 ns run and the 0.5 ns run with vntol = 1e-5 V gave the same count, 162; no other deck was run at both steps. It stands in for a fix in the circuit, which is still open (pending row test_mode_convergence).

With the amplitude loop on the negative-gm pair, the tm run at tt, 1.2 V, 27 C of `make trim-points` stopped at 13.10 us on the 0.5 ns step (the loop's design before its floor on vc), and its rerun at 0.25 ns did not finish within the tm bench's 20 minutes, so the point gave no figure. The same deck with the floor kept in the design finished at the 0.5 ns step, like the other eight points, and the tm runs at the sign-off corners finished on the design before the floor. The tm bench now allows 40 minutes and the trim and thd benches 45, so a rerun at the finer step can finish, and a run that needs it is still a listed miss (the trim-points document counts it as one).

## Fifth round: the stop is a NaN in a device evaluation

The clean-clone CI run of 2e07169 (test-mode deck at reltol = 2e-3) left three stopped decks: thd tt sample 3 (its rerun at 0.25 ns stopped at 3.04139 us), ss sample 2 (rerun stopped at 5.51137 us) and ss sample 3 (stopped at 6.96157 us at 0.5 ns, finished at 0.25 ns). These decks were run by hand with ngspice in copies of their folders, one setting changed at a time, writing every node where named.

| Run | Result |
|---|---|
| tt sample 3, rerun deck, every node written | stops at 3.04139 us, 0.28 ns after a clock edge: X is -0.4 mV, the latch outputs 0.655 and 0.444 V are parting, left 0.026 V, right 0.058 V and the tail near 0 V; the last steps were 40 to 50 ps |
| ss sample 2, rerun deck | stops at 5.51137 us, 0.06 ns into the comparator's evaluation, with X at 68 mV: left 0.48 V and right 0.67 V are falling fast, so the input is not small here |
| ss sample 2, no XSPICE device (trtol = 1, the value that ngspice sets for XSPICE decks) | stops at 2.29158 us, 'trouble with node inp', with X at 3.2 mV, right at 3.5 mV and the tail at 5.5 mV |
| tt sample 3 with abstol = 1e-10, with and without the XSPICE devices | both stop at 0.72138 us |
| the same with `set ngdebug` | 'non-convergence, node inp is nan' on every retry, down to a step of 3.1e-22 s |

The Newton solution is NaN at every retry, from the first failed step down to the smallest, so the step is not cut because a latch regenerates slowly: a device evaluation returns NaN during the comparator's evaluation, and no smaller step clears it. The counter, its bridges and the bridged clock play no part, since the deck without them stops the same way. With floating-point invalid-operation traps (a preloaded library that enables them) ngspice stopped inside psp103.osdi's eval at its first evaluation, in the operating point, where the PSP code raises such a flag in normal use, so the trap cannot name the instance. The DC current of the input device (8u/0.5u, 4 fingers, ss, -40 C) swept through VDS = 0 in 2 uV steps is smooth, and the kit's rppd and rhigh give no NaN up to 200 V.

Where the stops fall moves with every setting, as in the rounds above:

| Setting | Deck | Result |
|---|---|---|
| rshunt = 1e12 (1 pS a node) | tm tt of the CI run of db65aa7 | count 207, 381,979 iterations against 381,903 |
| rshunt = 1e12 | thd ss sample 3 of the same run | count 164, as in CI |
| rshunt = 1e12 | ss sample 2, rerun deck of 2e07169 | finishes, count 163 |
| rshunt = 1e12 | ss sample 3 at 0.5 ns, reltol = 2e-3 | stops at 11.91 us instead of 6.96 us |
| rshunt = 1e12, set xtrtol = 7 | tm tt | count 207, 302,605 iterations (-21%) |
| rshunt = 1e12, set xtrtol = 7 | tm ss | stops at 3.39 us |
| abstol = 1e-10 | tm tt | count 207, 360,002 iterations (-6%), x_amp_mvpp 159.9 against 160.4 |
| abstol = 1e-10 | ss sample 2 without XSPICE devices | finishes |
| abstol = 1e-10 | tt sample 3 rerun deck; ss sample 3 at 0.5 ns; ss sample 2 rerun deck | stop at 0.72, 0.92 and 6.47 us |

The comparator bench gives a smaller case of the same failure. In `make comparator-offset` on 13fc5eb its ramp at ff sample 16 stopped at 3.92495 us, which is the start of a rising edge of the bench's clock source, with 'trouble with node clkmid' (the node between the two inverters of the bench's clock buffer), and the same deck run by hand with `set ngdebug` reported 'non-convergence, node clkmid is nan' at every retry. There the first inverter's PMOS is on with nearly no VDS; an op of that PMOS and of an NMOS with VDS of 0, +/-1e-21 to +/-1e-7 V gives finite currents, so the NaN is not in the DC currents at such a bias. With every node written, its last accepted point lies exactly on the breakpoint, after steps of 0.6 to 1 ns, with every node quiet (the comparator in reset, its tail drifting up at 0.79 V). No two accepted time points lie closer than 0.19 ps in it or in the two stopped test-mode decks written whole, so a zero step in the integration history is not the cause either. That deck holds 43 transistors and runs in about a minute, which makes it the case to take the NaN apart on.

None is kept. The deck stays at gear, reltol = 1e-3, chgtol = 1e-13 C, vntol = 1e-5 V and a 0.5 ns step, with the rerun at 0.25 ns as a guard whose use is a listed miss. The latch itself settles well within half the clock period from the least input that a count window gives it (comparator bench, t_latch_ns, document Comparator offset against the test-mode swing), so a faster latch is not the cure that the issue expected; the NaN's source inside the device model stays open (pending row test_mode_convergence).
