Design review
=============

The plan was reviewed before design work by reading and hand calculation. The table keeps each finding that held, its failing case, the fix that the design carries and the test or run that covers it. Cases 9 to 11 came from a second reading of the plan and were checked against the transistor-level design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The corner came out at half its value. A cell drives a floating capacitor with Iod/2, so w0 = G/(2 sqrt(C1 C2)), and the first sizing gave 5 MHz at tt and mid code.
     - high
     - G is defined as dIod/dVid, w0 = G/(2 sqrt(C1 C2)), and G is 377 uS at tt with C1 = 2.49 pF and C2 = 3.30 pF.
     - benches/ota_integrator.sp (unity-gain frequency against G/(4 pi C)); ac bench (function_typ)
   * - 2
     - M3 and M4 wired in series between the sources give G = gm1/7.7 and no linearization, so either power or THD fails.
     - high
     - M3 and M4 are each connected between both sources, gates on inp and inn.
     - benches/ota_dc.sp (G/gm1 and G ripple over +/-200 mV); thd bench; fault krummenacher_series, planted in the schematic and the layout script, which brings the ac bench to 4.50 MHz at tt against 9.3 to 10.7 (function_typ)
   * - 3
     - The worst headroom is at ss, 1.08 V, 105 C and code 31, where the constant-gm bias gives the largest currents and overdrives. A row at -40 C and mid code alone could not see it.
     - high
     - Headroom is judged at code 31 at -40, 27 and 105 C, and the device points were taken at that corner before sizing.
     - headroom bench (saturation at -40, 27, 105 C); doc/notes/device_points.md
   * - 4
     - Node losses of a few percent of G lower Q, and their drift over corners moves f-3dB/f_osc, which one constant K cannot follow.
     - high
     - C1/C2 is chosen with the nominal losses counted (0.75, because each output still carries 5.4% of G). The tm bench prints f-3dB/f_osc at every corner so the drift is visible.
     - tm bench (test_mode, f3db_over_fosc); trim bench (f3db_trimmed)
   * - 5
     - The trim range or step was too coarse at the ss and ff ends, and one count with a square-root law misses by 2 to 3%.
     - high
     - DAC law I = Iref (12 + code)/28, both comparator edges counted, committed law table used by the trim procedure.
     - code_sweep bench (ac f-3dB of all 32 codes at tt, the source of the law table); trim bench (code and f3db_err_pct at each temperature); tests/test_trim.py
   * - 6
     - A count of 0 from a dead oscillator drove the pick to code 31, which looks right at ss, so a stuck comparator would pass.
     - medium
     - A count outside 100 to 400, or a pick pinned at a rail with more than half an LSB left, is an error.
     - tests/test_trim.py (counts 0, 100, 400, 1023 and garbled input)
   * - 7
     - A large test-mode swing compresses G2 and G3 and moves f_osc by up to 2%.
     - medium
     - The negative-gm pair limits the swing, with its tail from the DAC output so the amplitude tracks the losses.
     - tm bench (x_amp_mvpp, y_amp_mvpp). The run at two negative-gm currents has not been made yet, and the swing is still above the plan's range (doc/notes/negative_gm_start.md).
   * - 8
     - CI time was undercounted once the THD transients and repeated trims were included.
     - medium
     - Trim once per corner with three temperatures in the same run.
     - .ci/run wall time (37 min on 8 cores, recorded in the README)
   * - 9
     - The CMFB amplifier ran from a bias that does not follow the trim code, while the tails do. At a low code the CMFB share of the load current is off by a factor of about 0.4, and the output common mode moves by about 60 mV.
     - high
     - Both CMFB amplifiers take their tails from the DAC's vbn, so their share scales with the code.
     - headroom bench (cm_err_mv at codes 0 and 31)
   * - 10
     - The planned Verilog-A model has no negative conductance or test switch, so its test mode cannot oscillate and it cannot carry the trim over the grid.
     - high
     - The model must hold the test switch and the negative-gm pair, with parameters from block runs at the same corner. The model is not built yet.
     - listed in signoff/pending (model_agreement, model grid trim)
   * - 11
     - A comparator on Y sees the smaller swing and the offset of three cells. Above about 35 mV of offset it never toggles, and just below it misses pulses, so the count reads low.
     - high
     - The comparator senses X, where the swing is 1.41 times larger and the DC offset comes from G2 alone.
     - tm bench (x_amp_mvpp); comparator offset budget listed in signoff/pending until mismatch runs cover it

Second round
------------

The first circuit measured several budgets far from the plan, and the plan's budgets were revised. A reviewer who had no part in the revision worked cases 12 to 16 by hand calculation against the kit's model files. Cases 17 to 26 are the failures that the first circuit's own runs showed. Figures name the bench and corner that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 12
     - An NMOS cascode on M1/M2 does not fit the 1.08 V stack when hot: at ss, 105 C, code 31 it needs VGS1 - vdss1 of 0.34 V, and the device points give 0.25 to 0.31 V.
     - high
     - No cascode on the input pair. Each input device has a wide top device with the gate shared (XM1C, XM2C), which needs no bias line and raises the drain resistance about five times.
     - headroom bench (saturation at -40, 27, 105 C, code 31); ota_dc (gds_diff_pct)
   * - 13
     - A loss ceiling per corner lets the test-mode constant drift: 1.5% of G at tt and 3% at ss move f-3dB/f0 by 4.1% while test mode cancels the losses.
     - high
     - Losses are budgeted as their change from tt. The differential output conductance is 1.47% of G at tt, but it rises by up to 1.97% of G at ss, 105 C, where the loads have 0.23 V of VSD, so the budget is not met there.
     - ota_dc at every corner (doc/notes/output_conductance.md); tm bench (f3db_over_fosc)
   * - 14
     - 16 times the bias core's area gives 2.3% sigma of Iref, not 1.5%.
     - high
     - sigma(Iref) budgeted at 2.5%; the core devices are 3.2/3.5 um (36 times the first area at the same current).
     - bias_dac with 20 samples at tt: 2.27%
   * - 15
     - The load headroom at ss, 1.08 V, 105 C passed only because the output common mode sat 24.5 mV low.
     - high
     - Weak-inversion loads of L = 5 um (vdss near 0.19 V there) and tails of L = 1 um, budgeted together at the designed common mode.
     - headroom bench at ss, 105 C, code 31
   * - 16
     - The re-centred DAC law came from the square-root law, while the measured table (exponent about 0.55) decides the reach.
     - medium
     - The law is judged on the measured table at ss and ff (case 20).
     - code_sweep at tt, ss and ff; make law-table
   * - 17
     - The bias core's mismatch was 9.3% sigma of Iref (0.56/0.5 um devices), so ss samples needed codes beyond 31.
     - high
     - Core devices 3.2/3.5 um at the same 5 uA a branch.
     - bias_dac, 20 samples at tt: 2.27% (first circuit 9.46%)
   * - 18
     - G fell about 5% from 27 to 105 C at a held code, because the core sat in moderate inversion and its gm times R was not constant.
     - high
     - The core devices sit at the input pair's current density with a longer L. G over temperature is printed by a block bench on the real bias. The remaining drift is within 2% at tt and reaches -3.5% at ss, -40 C, with opposite slopes at ss and ff, so a resistor temperature coefficient cannot cancel it. What drift remains is centred by the trim: the law table's 27 C target is 10.172 MHz, 10 MHz over one plus the mean middle of the drift bands at a held code (design note f3db_trimmed at ss, 105 C).
     - g_temp at tt, ss and ff (g_drift_pct); trim bench (f3db_trimmed, -6.04 to +6.15% at tt, ss and ff)
   * - 19
     - Each output carried 5.4% of G, so the passband gain was -0.76 to -1.10 dB and the CMFB loop gain 17 to 22 dB.
     - high
     - Composite input devices, weak-inversion loads of L = 5 um and one CMFB unit of 26/1.25 um: 1.47% of G differential at tt. The single-ended figure is 2.40% because an output driven alone couples into vbp.
     - ota_dc (gds_diff_pct, gds_outp_pct); ac bench (dc_gain_db)
   * - 20
     - With I = Iref (12 + code)/28 the ss corner, 27.5% slow at mid code on the extracted core, reached only 9.6 MHz at code 31.
     - high
     - The law is I = Iref (6 + code)/22. ss reaches 10.4 MHz at code 31 with tt at 10.5 MHz at mid code. With 3-sigma bias mismatch ss still needs code 31, so the criterion of two codes from the rail is not met.
     - code_sweep at tt, ss and ff; trim and thd benches at ss
   * - 21
     - The tails were 41 mV short of PSP's vdss at ss, 1.08 V, 105 C, code 31.
     - high
     - Tails of L = 1 um at 1.25 uA per square and loads in weak inversion gave +0.74 mV there. The wider DAC law (case 20) raises the code-31 current by 9%, and the margin is -3.96 mV at the CMFB loads of G2, so the row stays open. A code-following common-mode target (a sink on vref) met it at +5.44 mV but moved test_mode at ff past -3%, and was taken out (design note Saturation at ss, 1.08 V, 105 C, code 31).
     - headroom bench at ss, 105 C (sign-off run of commit c99e4b3)
   * - 22
     - The output common mode reached -24.5 mV with mismatch.
     - medium
     - Higher loop gain from the lower output conductance, and the vbp branch at four units. The worst figure is +20.4 mV at ff, inside the limit but above the 15 mV design target.
     - headroom bench, 5 samples at each corner (sign-off run of commit c99e4b3)
   * - 23
     - The comparator offset had no check against the test-mode swing.
     - medium
     - make comparator-offset runs tm and the comparator with 20 samples at ss and ff and writes the comparison.
     - make comparator-offset, run once on the extracted core: 3-sigma offset 19.9 mV at ss against a least swing of 4.7 mVpp at X, so the budget misses and stays open (document Comparator offset against the test-mode swing)
   * - 24
     - The CMFB bench carried its own copy of the top level, so an edit of the top level could be missed.
     - medium
     - The cmfb bench writes the broken copy from cells/haygm.spice itself and fails when it cannot find both CMFB instances.
     - cmfb bench; tests/test_cmfb_break.py
   * - 25
     - A test-mode run took 9 min 15 s of one core, and the sign-off run 35 to 37 minutes on 8 cores.
     - medium
     - chgtol = 1e-13 in the test-mode deck (count unchanged at every corner), and the filter benches simulate the extracted core with its parallel fingers merged. A run still takes about 6 CPU-minutes on the schematic and about 10 on the extracted core, against 3 in the plan.
     - doc/notes/test_mode_run_time.md; .ci/run prints its CPU time
   * - 26
     - The start-up bench passed with the bias start-up device removed, because the supply ramp alone starts the core in simulation.
     - high
     - A third case holds the core at zero current through two fading 10 mS conductances while the supply comes up, lets it go at 2 us, and the figure fails when the final bias current is not within 10% of the ramp's. The hold replaced .ic, whose operating point did not converge at ss with the start-up device removed (design note Start from zero current).
     - startup bench; fault startup_device_removed
