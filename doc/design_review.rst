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
     - benches/ota_dc.sp (G/gm1 and G ripple over +/-200 mV); thd bench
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
