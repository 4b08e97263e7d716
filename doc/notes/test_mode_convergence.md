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
