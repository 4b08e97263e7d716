# Run folders for the tests of the test-mode table

Test inputs for tests/test_trim_points.py, written by hand in the layout that `signoff sim ... tm --out FOLDER` leaves (FOLDER/spec/tm/PROCESS_temp_TEMP_vdd_SUPPLY/command.log), with plausible figures and no simulation behind them. The trim points are at 27 C, and the temperature ends are ss and ff at 1.08 and 1.32 V, -40 and 105 C.

- complete: all nine trim points finished, with swings at X inside 120 to 250 mVpp.
- misses: as complete, but tt at 1.08 V swings 59 mVpp, ff at 1.32 V swings 313.9 mVpp, and ss at 1.08 V finished only after a rerun at the 0.25 ns step.
- broken: tt at every supply and ff at 1.2 V finished; ss at 1.08 V stopped at both steps; ss at 1.2 V has a garbled log (a count that is no number, and the log cut off before the match); ss at 1.32 V has no command.log; ff at 1.08 V printed nothing after its start (as a run that timed out); ff at 1.32 V has no run folder.
- nan_swing: one run folder whose X swing reads nan.
- complete_ends: all eight ends finished. At 1.08 V the least and greatest f-3dB/f_osc lie at the ends (ff at -40 C and ss at 105 C), and at 1.32 V the greatest does (ss at -40 C). The folder for ff at 1.32 V, 105 C names vdd before temp.
- end_misses: ss at 1.08 V, -40 C has no run folder; ss at 1.32 V, -40 C stopped at both steps; ff at 1.08 V, -40 C swings 104.3 mVpp; ff at 1.08 V, 105 C has a garbled f3db_over_fosc line; ff at 1.32 V, 105 C finished only after a rerun at the 0.25 ns step. The other three finished.

law_table.csv is a law table written by hand, with k of 1 at 1.08 and 1.32 V and 1.02 at 1.2 V.
