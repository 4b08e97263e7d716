# Start from zero current: the hold that ngspice could not solve

The startup bench's third case held the bias core at zero current with `.ic v(xdut.nbias)=0 v(xdut.pbias)=vdd` and the supply already up, so ngspice had to find an operating point of the whole filter with every current near zero. With the start-up device XMS1 left out (fault startup_device_removed), that operating point did not converge at ss (1.08 V, -40 C): the run stopped with 'Transient op failed, timestep too small' and 'trouble with node inp', so sign-off read the faulted run as an error and counted no catch, although the same case failed cleanly at tt (0.2 uA, settle_us 10).

Cause: a zero-current filter has nearly every node on leakage alone, and at ss, -40 C the leakage is too small for the operating point's Newton steps; .ic adds its conductances only at the two held nodes.

Fix: the run now starts with the supply at zero, which always converges, and ramps it in 100 ns while two behavioural conductances of 10 mS hold nbias at ground and pbias at the supply. They fade out over 10 ns at 2 us, and settle_us is counted from there. `signoff sim signoff/haygm.toml startup --corner ss` then gives settle_us 3.62, 0.24 and 3.62 us (fast ramp, slow ramp, release) on the drawn core, and on a copy with the fault applied 16.7, 20 and 10 us, with 0.0024 uA at the end of the release against 394 uA, so every case fails without an ngspice error. At release the hold carries about 47 uA that XMS1 feeds from pbias into nbias in the good circuit, against 0.015 uA with XMS1 removed.
