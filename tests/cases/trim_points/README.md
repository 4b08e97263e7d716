# Trim-point run folders for the tests of the nine-point table

Test inputs for tests/test_trim_points.py, written by hand in the layout that `signoff sim ... tm --at vdd=... --at temp=27 --out FOLDER` leaves (FOLDER/spec/tm/PROCESS_temp_27.0_vdd_SUPPLY/command.log), with plausible figures and no simulation behind them.

- complete: all nine points finished, with swings at X inside 120 to 250 mVpp.
- misses: as complete, but tt at 1.08 V swings 59 mVpp, ff at 1.32 V swings 313.9 mVpp, and ss at 1.08 V finished only after a rerun at the 0.25 ns step.
- broken: tt at every supply and ff at 1.2 V finished; ss at 1.08 V stopped at both steps; ss at 1.2 V has a garbled log (a count that is no number, and the log cut off before the match); ss at 1.32 V has no command.log; ff at 1.08 V printed nothing after its start (as a run that timed out); ff at 1.32 V has no run folder.
- nan_swing: one run folder whose X swing reads nan.
