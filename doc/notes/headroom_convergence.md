# Headroom bench operating point at ff, -40 C

The headroom bench stopped with 'timestep too small' at ff, 1.32 V, -40 C, code 31 with the input at its low peak, after the 624u/5u loads and the composite input devices went in. A supply ramp in a transient settles to the expected point (output common mode 0.855 V), so the circuit has one operating point and the failure is the solver's. The bench now sets reltol=1e-4, as the tool notes advise for SG13G2 devices, and reads +203 mV of saturation margin there with the output common mode 4.7 to 5.8 mV above 0.85 V.

## At ss, 1.32 V, -40 C

At the crossing ss_high_supply (ss, 1.32 V, -40 C) the op at code 31 ended with every node voltage NaN, and dynamic gmin, true gmin and source stepping and the transient fallback all failed (`signoff sim crossings/haygm_crossings.toml headroom --corner ss_high_supply --at temp=-40`, commit 35d6659). Run by hand on that deck: rshunt = 1e12, gminsteps = 100 with srcsteps = 100, a nodeset of 0.85 V at X and Y, and gmin = 1e-11 each still failed; reltol = 1e-3 solved code 31 with the input at zero and at its low peak but not at its high peak, and the note above needs 1e-4 at ff, -40 C. A dc sweep of the supply from a quarter of its value up to 1.32 V in 30 steps converged at every point (2.6 s).

The bench now finds every operating point that way: each op is a dc ramp of the supply from a quarter of vdd to vdd, each point starting from the one before, and the figures are read at the last point. The bench checks that all five ramps ended at the full supply. On the sign-off corners the figures are the plain op's to within reltol (`signoff sim signoff/haygm.toml headroom --corner tt,ss,ff --samples 0` on cee1703 against the clean-clone CI run of db65aa7: sat_margin_mv 130.202 against 130.198 at tt, 27 C, 3.274 against 3.274 at ss, 105 C, 203.294 against 203.294 at ff, -40 C; x_cm_err_mv_at_code 31 -16.2959 against -16.2944 at ss, 105 C), and ss_high_supply now reads sat_margin_mv 151.07 and cm_err_mv from -1.64 to 3.34.
