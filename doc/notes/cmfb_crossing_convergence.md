# CMFB bench operating point at the cold crossings

The cmfb bench puts four copies of the filter in one deck, one for each probe of the two loops. At the crossings ff_cold (ff, 1.32 V, -40 C) and ss_high_supply (ss, 1.32 V, -40 C) its operating point did not converge: dynamic and true gmin stepping and source stepping failed and the transient fallback stopped with 'timestep too small' (`make crossings`).

Run by hand on the saved ff_cold deck: gminsteps = 100 with srcsteps = 100 still failed; itl1 = 1000 solved the normal mode but not test mode; rshunt = 1e12 solved both modes (phase margins 82.0, 71.4, 63.1 and 69.7 deg). The bench now sets rshunt = 1e12, 1 pS from every node to ground. At tt, ss and ff its figures are unchanged to the fourth digit (`signoff sim signoff/haygm.toml cmfb --corner tt` and `--corner ss,ff`: least margin 64.99 deg at tt and 63.39 deg at ff, as in the sign-off run of d7c36e3).

ss_high_supply still fails with rshunt, and so does the headroom bench there ('DC solution failed'); both stay in the pending row crossings_final.
