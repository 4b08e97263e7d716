# Run folders for the tests of the amplitude-loop document

Test inputs for tests/test_amplitude_loop.py, written by hand in the layout that `signoff sim ... amplitude --out FOLDER` leaves (FOLDER/spec/amplitude/RUN/command.log), with plausible figures and no simulation behind them. RUN is PROCESS_temp_27.0_vdd_SUPPLY at the trim points and the corner's name at the sign-off corners, and corners.toml gives the corners' conditions as the limits file does.

- complete: all nine trim points and all three corners finished; ff at its corner has a negative frequency shift, the greatest in size.
- broken: ss at 1.08 V printed the closed loop's figures and then failed because its envelope never settled; ss at 1.2 V has a garbled settling time; ss at 1.32 V has no command.log; ff at 1.08 V printed nothing after its start (as a run that timed out); ff at 1.2 V failed in ngspice; ff at 1.32 V has no run folder. At the corners, ss printed a ringing of nan and ff has no run folder.
