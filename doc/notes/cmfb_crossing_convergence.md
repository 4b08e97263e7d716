# CMFB bench operating point at the cold crossings

The cmfb bench puts four copies of the filter in one deck, one for each probe of the two loops. At the crossings ff_cold (ff, 1.32 V, -40 C) and ss_high_supply (ss, 1.32 V, -40 C) its operating point did not converge: dynamic and true gmin stepping and source stepping failed and the transient fallback stopped with 'timestep too small' (`make crossings`).

Run by hand on the saved ff_cold deck: gminsteps = 100 with srcsteps = 100 still failed; itl1 = 1000 solved the normal mode but not test mode; rshunt = 1e12 solved both modes (phase margins 82.0, 71.4, 63.1 and 69.7 deg). The bench now sets rshunt = 1e12, 1 pS from every node to ground. At tt, ss and ff its figures are unchanged to the fourth digit (`signoff sim signoff/haygm.toml cmfb --corner tt` and `--corner ss,ff`: least margin 64.99 deg at tt and 63.39 deg at ff, as in the sign-off run of d7c36e3).

ss_high_supply still fails with rshunt, and so does the headroom bench there ('DC solution failed'); both stay in the pending row crossings_final.

## ss_high_supply

At ss_high_supply the normal mode solved and test mode did not: the deck printed the normal mode's margins a second time, for test mode, after 'AC operating point failed', and the bench failed on ngspice's exit code. On the saved deck (`signoff sim crossings/haygm_crossings.toml cmfb --corner ss_high_supply --at temp=-40`, commit 35d6659) a dc ramp of the supply in test mode stopped at 0.56 V, and a dc ramp of tm from the normal mode's operating point stopped at 0.65 V, so neither gave a start for the op. One copy of the filter alone solved test mode, while two copies (the two of one loop) did not.

The bench now runs each of the four copies in a deck of its own, both modes in each, writes the ac vectors with wrdata, and combines them into the two loop gains in Python, with the gain at 1 kHz, the first falling 0 dB crossing and the phase there interpolated as ngspice's meas does. At tt, ss and ff every figure is the four-copy deck's to its printed digits but the last digit of three at ss (`signoff sim signoff/haygm.toml cmfb --corner tt,ss,ff` on 8347be2 against the clean-clone CI run of db65aa7: least margins 79.94, 82.35 and 78.76 deg). ss_high_supply now reads 92.85 and 79.71 deg in the normal mode and 79.69 and 79.73 deg in test mode. rshunt stays, so that ff_cold keeps the operating point it found.

## ss_high_supply on the corrected view

With the fingers merged as m copies of one finger and the next stage's transconductor driving its stand-in X node, the one-copy deck's test-mode op at ss_high_supply failed again, with NaN after gmin stepping, source stepping and the transient op (make crossings on the cells and benches of d30e28f). Each change alone had solved it (79.51 and 79.72 deg least). On the saved deck rshunt = 1e10 and 1e9, itl1 = 1000 and gminsteps = 1 did not help, and noopiter reached an op only through the transient op. A dc ramp of the supply in test mode, from a quarter of vdd in 30 steps, now reaches 1.32 V.

Each copy and mode therefore ramps the supply first (the ramp of the headroom bench), writes the last point's node voltages to an ASCII raw file and passes them to the ac deck as .nodeset lines, from which ngspice solves the op itself. ff_cold reads the earlier deck's four margins to the printed digit (92.38, 79.62, 78.94 and 79.98 deg), and ss_high_supply reads 93.45 and 79.85 deg in the normal mode and 79.54 and 79.93 deg in test mode (`signoff sim crossings/haygm_crossings.toml cmfb` on dfa3d8a).
