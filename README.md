# haygm

haygm is a fully differential second-order Gm-C low-pass filter, Butterworth with its corner at 10 MHz, for the channel-select stage of a receiver baseband on IHP SG13G2. It runs on sg13_lv devices from one 1.08 to 1.32 V supply over -40 to 105 C. A production tester trims its corner with one short test mode that counts an oscillation, so no analog measurement is needed.

## Block diagram

```
inp/inn --[G1]--+--> X (C1) --[G2]--> Y (C2) --+--> outp/outn (next stage)
                |    ^   |                     |
                |    +[G4] damping             |
                +<-------------[G3]------------+
                     X --> comparator (test mode) --> cmp --> haygm_counter
```

Four Krummenacher transconductors (G1 to G4) and two floating cap_cmim capacitors form a Tow-Thomas loop, and two NMOS gate capacitors from Y to ground carry most of Y's capacitance, so that Q stays at 0.707 over the process corners (design note Q centred on Butterworth). G is the cell's dIod/dVid, and a cell drives a floating capacitor with Iod/2, so w0 = G/(2 sqrt(C1 C2)) with each node's device capacitance counted. Two CMFB loops hold X and Y just below the input common mode (0.85 V), which two rppd resistors sense across the inputs; the CMFB's reference sits below that sensed vref by an offset that follows the code, for the loads' headroom at high codes (design note Saturation at ss, 1.08 V, 105 C, code 31). A constant-gm bias referenced to an rppd resistor feeds a 5-bit DAC with the law I = Iref (6 + code)/22, which sets every tail and fixed load. In test mode (tm high) G4's inputs move to the reference, a cross-coupled pair cancels the losses at X, and the loop oscillates. An amplitude loop inside the negative-gm cell starts the pair from its greatest tail and brings the tail down until the swing at X is about 150 to 195 mVpp at every trim point and sign-off corner (design note Test-mode swing). A clocked comparator on X squares the oscillation for the SystemVerilog counter, which counts both edges over 1000 clock periods, 300 periods after tm rises. The trim procedure turns the count into a code.

| Cell | File | Ports |
|---|---|---|
| haygm (top) | cells/haygm.spice | inp inn outp outn clk tm t0 t1 t2 t3 t4 cmp vdd vss |
| haygm_ota | cells/haygm_ota.spice | inp inn outp outn vbn vbp cmc vdd vss |
| haygm_cmfb | cells/haygm_cmfb.spice | outp outn vref cmc vbn vdd vss |
| haygm_negative_gm | cells/haygm_negative_gm.spice | xp xn tm vbn vbp vdd vss |
| haygm_test_switch | cells/haygm_test_switch.spice | xp xn vref g4p g4n tm tmb vdd vss |
| haygm_bias | cells/haygm_bias.spice | pbias nbias vdd vss |
| haygm_trim_dac | cells/haygm_trim_dac.spice | t0 t1 t2 t3 t4 pbias vref vbn vbp vdd vss |
| haygm_comparator | cells/haygm_comparator.spice | inp inn clk tm out vdd vss |
| haygm_counter | rtl/haygm_counter.sv | clk tm cmp, count[9:0] done |

The trim DAC has a vref port beyond the plan's list. Its vbp branch uses vref to hold the NMOS unit that feeds the vbp diode at the tails' drain voltage (design note Fixed-load current above the tails).

## Results

Every figure below comes from `signoff run signoff/haygm.toml`, run by .ci/run in a clean clone of commit b1c20d7 under the folder '/tmp/CI Eight/HayGM', with an empty HOME and a read-only copy of the shared folder beside it, on 8 cores with nothing beside it. It ended in SIGNOFF PASS for both configurations, with 361 tests passed. The whole of CI took 2245 s and 255.8 CPU-minutes, above the 150 aimed at and the 190 that keeps a two-core run inside 120 minutes (pending row ci_cpu_budget). haygm_ota and haygm_cmfb are simulated from their drawn layouts (the merged extraction below), while the bias, the DAC, the negative-gm pair with its amplitude loop, the test switch and the comparator are still schematics, which is why the status column reads 'on the schematic'. The model row compares the Verilog-A model with those transistors, the logic rows are Icarus runs of the counter and the flow rows come from OpenROAD. All four planted faults (start-up device removed, triode pair in series, two DAC bits exchanged, the counter's edge detector on the first synchroniser flop) are caught in the same run (86 s). The datasheet, doc/datasheet.md, holds the same figures with their margins.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f-3dB error from 10 MHz at -40, 27 and 105 C, code held from the 27 C trim, on transistors | at least -7, at most 7 | 4.388 | % | ss | -2.366 | 4.388 | met on the schematic |
| f-3dB error from 10 MHz at mid code and -40, 27 and 105 C, untrimmed spread (reported) | no limit | 0.41 | % | tt | -19.996 | 24.601 | measured on the schematic (stretch) |
| passband peaking at the trimmed code, at -40, 27 and 105 C, on transistors | at most 0.5 | 0 | dB | tt | 0 | 0 | met on the schematic |
| integrated differential output noise, 10 kHz to 10 MHz, at the trimmed code and -40, 27 and 105 C, estimate from .noise, extracted core in the filter | at most 300 | 176.1 | uV | tt | 133.8 | 176.1 | met on the schematic |
| THD at 200 mVpp differential and 1 MHz, trimmed, mismatch included, on transistors | at most -40 | -52.28 | dBc | ss sample 2 | -67.31 | -52.28 | met on the schematic |
| THD at 400 mVpp differential and 1 MHz, trimmed, mismatch included | at most -40 | -44.65 | dBc | ss sample 5 | -56.63 | -44.65 | met on the schematic (stretch) |
| passband gain at 1 MHz after trim, whole circuit with its logic, on transistors | at least -1, at most 1 | -0.536 | dB | ss sample 1 | -0.536 | 0.0914 | met on the schematic |
| f-3dB at the typical corner and mid code, untrimmed, on transistors | at least 9.3, at most 10.7 | 10.368 | MHz | tt | 10.368 | 10.368 | met on the schematic |
| supply power at mid code, normal mode, from a transient | at most 1.2 | 0.8273 | mW | tt | 0.8273 | 0.8273 | met on the schematic |
| phase margin of each CMFB loop, on transistors | at least 55 | 78.955 | deg | ff | 78.955 | 98.299 | met on the schematic |
| each output common mode minus 0.85 V, mismatch included | at least -30, at most 30 | -26.424 | mV | ss sample 4 | -26.424 | 19.953 | met on the schematic |
| least VDS - VDSsat of the tails and PMOS loads at code 31, outputs at the peaks of 200 mVpp | at least 0 | 3.272 | mV | ss temp=105 | 3.272 | 203.3 | met on the schematic |
| bias and output common mode settled after the supply ramp, self-biased start-up | at most 5 | 3.5675 | us | ss | 0 | 3.5675 | met on the schematic |
| f-3dB implied by the test-mode count against the ac f-3dB at the same code, on transistors | at least -3, at most 3 | 1.73 | % | ff | -1.063 | 1.73 | met on the schematic |
| Verilog-A model against transistors on f-3dB at mid code, parameters from block runs at the same corner | at least -2, at most 2 | 0.645 | % | ss | 0.306 | 0.645 | met on the schematic |
| self-checking counter bench around the filter's behavioural model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs after reset that are X or Z | at most 0 | 0 |  | tt | 0 | 0 | met |
| DRC violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup and hold slack at the slow corner, 5% derate | at least 0 | 0.3566 | ns | tt | 0.3566 | 0.3566 | met |
| worst setup and hold slack at the fast corner, 5% derate | at least 0 | 0.1183 | ns | tt | 0.1183 | 0.1183 | met |
| least step of G between adjacent trim codes 0 to 31, from the model bench's block runs on transistors | at least 0 | 1.404 | % | ff | 1.404 | 1.66 | met on the schematic |
| differential swing at X in the tm bench's test-mode run, at the corner's own temperature | at least 120, at most 250 | 152.3 | mVpp | ss | 152.3 | 188 | met on the schematic |
| f-3dB implied by the test-mode count against the ac f-3dB at the same code, ff at 1.08 V and -40 C | at least -3, at most 3 | 1.915 | % | ff temp=-40 vdd=1.08 | 1.915 | 1.915 | met on the schematic |
| differential swing at X in the trim bench's test-mode run at 27 C | at least 120, at most 250 | 154.6 | mVpp | ss | 154.6 | 173.6 | met on the schematic |
| differential swing at X in the test-mode run that trims each mismatch sample of the thd bench, at 27 C | at least 120, at most 250 | 146.2 | mVpp | ss sample 4 | 146.2 | 179.2 | met on the schematic |

The last five rows are the project's own, in signoff/haygm.toml. dac_law_monotonic holds the trim DAC's law monotonic, which the trim procedure's prediction of every code needs. test_mode_swing, trim_swing and thd_swing hold the swing at X of every test-mode run within 120 to 250 mVpp, because a clocked comparator gives a count even when the oscillation has died, and half the least peak must clear the comparator's 19.9 mV offset plus 10 mV. test_mode_ff_cold holds the test-mode match at ff, 1.08 V, -40 C, the low end of the spread of f-3dB over the oscillation frequency, which the sign-off corners leave out.

Every mismatch sample trims (the thd bench's counts run from 163 to 177 at ss, 202 to 218 at tt and 247 to 263 at ff), so the THD and gain rows are measured on all fifteen samples. One test-mode run, that of thd ss sample 2, stopped with 'timestep too small' at 13.18 us at the 0.5 ns step and finished at the rerun at 0.25 ns (pending row test_mode_convergence). f3db_trimmed reaches +4.39% at ss, 27 C, because the ss trim point at 1.08 V lies 1.99% above its supply's k, so its count implies an f-3dB that much too low and the trim picks a code that much too high.

The drawn core's own configuration, `signoff run signoff/haygm_core.toml`, passes in the same CI run: zero DRC errors, LVS match, and a CMFB phase margin of 89.1 deg worst on the extracted core (core bench, 89.1 at ff to 93.6 at ss).

Block figures at tt from `make ota_dc` (schematic) on the haygm_ota of that commit: G = 364 uS, G/gm1 = 0.505 with beta1/beta3 = 4.6, G ripple 1.27% over +/-100 mV and 4.91% over +/-200 mV, differential output conductance 5.34 uS (1.47% of G) per output, output capacitance 742 fF and input capacitance 182 fF. The bias_dac bench gives 9.98 uA mean and 2.27% sigma of the mid-code current over 20 samples at tt (`signoff sim signoff/haygm.toml bias_dac --corner tt --samples 20`).

## Known limits

These are the open design items behind the pending rows.

- G moves by up to -5.2% at ss, -40 C and -2.2% at ff, 105 C against 27 C at a held code (g_temp bench on commit 82c9511), beyond the 2% budget; the trim target takes up the rest (design note G over temperature with a moderate-inversion input device).
- The output conductance rises from 1.47% of G at tt to 3.44% at ss, 105 C, because the loads have only 0.23 V of VSD at 1.08 V (design note Output conductance).
- Q's mismatch is the largest part of the trimmed error. Over 10 mismatch samples at ss and at ff, Q at 27 C has a sigma of 1.57% at ss and 1.88% at ff, and the test-mode constant k follows it, so one sample matches its trim point by +4.45% at ss and +4.23% at ff and trims to -7.46% at ss, -40 C (document Trim with mismatch; design note Trimmed error budget). The cells' G matching sets it.
- The amplitude loop rings after the start's overshoot at low supply: the envelope comes back above its final swing by up to 20.7% at ss, 1.08 V, -40 C, and it settles within 5% of its swing 2.03 us after tm at ss, 1.2 V, 27 C, against 2 us (document Test-mode amplitude loop; pending row amplitude_loop_ringing). The count starts 3 us after tm, when every run has settled.
- Test-mode runs can stop with 'timestep too small' when a device evaluation returns NaN during the comparator's evaluation, and no smaller step clears it (design note Test-mode runs that stop with 'timestep too small', fifth round). The bench reruns a stopped run at 0.25 ns, and each run that needs it is a listed miss: on the earlier merged netlist (13fc5eb) 1 of 40 tm runs of make comparator-offset needed it and 1 of its 40 comparator runs stopped, and the twenty trim-mismatch runs finished at the 0.5 ns step. On the present view the 17 runs of make trim-points and the seven tm runs of make crossings all finished at the 0.5 ns step, and in the clean-clone CI run of b1c20d7 1 of 22 test-mode runs (thd ss sample 2) needed the rerun.
- A test-mode run at tt takes 521 CPU-seconds with two runs at a time on the machine of the latest CI run below (543 s there on the view before the fingers were merged as m copies and the next stage was loaded), and 500 to 680 s a run with eight at a time in CI. .ci/run on a clean clone of b1c20d7 took 2245 s and 255.8 CPU-minutes on 8 cores with nothing beside it, with 22 test-mode runs, one of them rerun at the finer step (bf2a760, on an earlier machine: 1559 s and 174.9 CPU-minutes with 21), against the 150 aimed at (design note Test-mode run time; pending row ci_cpu_budget). Five rounds of solver and bench settings are recorded there: every setting that cuts the iterations (reltol = 2e-3, xtrtol = 7, chgtol = 3e-13 C, the trapezoidal rule) also stops runs that finished before, and the bridges, bypass and slower comparator edges save little, so none is used.
- The Verilog-A model holds no amplitude loop: its pair takes the figures of the loop's greatest tail, where the loop rests without a swing, so the model's test mode swings more than the transistors'. make model-grid, whose last run found the model's test mode dead at 1.08 V and 27 C, has not been rerun on the amplitude-loop design.
- The trim over the whole grid on the model, with mismatch draws, reaches +8.17% at ss, 1.32 V, 105 C and -7.68% at ff, 1.08 V, 105 C, beyond +/-7%, because the model's k moves with the supply, from 0.966 at 1.08 V to 1.020 at 1.32 V (document Trim of the model over the grid).

## Running it

You need the IHP SG13G2 PDK under $PDK_ROOT, ngspice 45 with OSDI and d_cosim, OpenVAF, Icarus Verilog, Yosys, Magic, KLayout's Python module, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME (for the flow bench alone), Python 3.11 with numpy and pytest, and the project's sign-off command `signoff`, which judges every row of the specification. Only a run whose last line reads SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failure is on the list in signoff/pending.

`make typical` and `make test` first run `make setup`, which stops with a message naming any tool that is not on PATH or a PDK that is not under $PDK_ROOT, and installs numpy, pytest and klayout with pip for $(PYTHON) where they are missing.

Run the filter at the typical corner (the ac bench, f-3dB at mid code):

    make typical

Run the project's own tests (measurement code, trim procedure, counter, model, datasheet table):

    make test

`make BENCH CORNER=ss` runs one bench (ac, power, cmfb, headroom, startup, tm, trim, thd, model, or the block benches ota_dc, ota_integrator, bias_dac, comparator, g_temp and code_sweep) at one corner, `make logic` and `make flow` run the counter's benches, `make signoff` runs every row at every corner, and `make devices` repeats the device points of the design note Device points before sizing. Each of these first builds the drawn core and its merged extraction (`make extract`). A test-mode run (13.4 us of transient with the clock, the comparator and the co-simulated counter) takes about 9 to 11 minutes of one core on the extracted core, and every thd sample trims itself with one, so the whole sign-off is the longest part of CI. The thd bench's tone runs hold the clock pin low through its buffer, because in normal mode the clock reaches only the comparator's gate, which tm holds shut. That took each tone run from about 52 s to 15 s with THD and gain unchanged to the printed digit at tt, ss and ff (design note Test-mode run time). .ci/run prints its wall time and the CPU time of everything it ran.

The clone can sit in any folder, capitals and spaces included. The plain decks name their includes relative to benches/, and the command benches quote every path they write and copy the compiled counter into each run folder, because ngspice lowercases the d_cosim model line (design note Benches in a folder with capitals or a space).

## Model

model/haygm.va is the behavioural model of the filter (module haygm_model), compiled by OpenVAF and loaded with `pre_osdi`. It holds the four transconductors with the circuit's G convention (Iod = G (v - tau dv/dt) - G3 v^3, with output conductance), the MIM and device capacitance of X and Y, the losses, a first-order CMFB of loop gain A_cm on each node, the input common-mode sense, the test switch and the negative-gm pair (I = Ilim tanh(gneg v / Ilim)) with its start-up kick, so its test mode oscillates. The model bench (benches/model_bench.py, `make model CORNER=ss`) fills every parameter from block runs on transistors at the corner, through the netlist under test (extracted core), and compares the model's ac f-3dB at mid code with the transistors' in the same fixture. The design note Verilog-A model lists the block runs and the figures.

| Corner | f-3dB, model and transistors (MHz) | f3db_err_pct | Q, model and transistors | f_osc, model and tm bench (MHz) |
|---|---|---|---|---|
| tt | 10.440, 10.440 | +0.008 | 0.702, 0.708 | 10.442, 10.421 |
| ss | 8.062, 8.050 | +0.142 | 0.696, 0.702 | 8.095, 8.065 |
| ff | 12.217, 12.226 | -0.069 | 0.700, 0.706 | 12.345, 12.310 |

These come from the model bench and the tm bench at each corner in the clean-clone CI run of 7ca6426. Q is |H(f0)|/|H(0)| at f0, where the phase has turned 90 degrees from DC (measure.f0_and_q). The ac bench and the trim bench print it too, the trim bench at each temperature for the trimmed code and for mid code. The bench also measures G at every trim code and prints the least step between adjacent codes, which the project's own row dac_law_monotonic holds above zero (+1.40% at ff, code 30 to 31). The planted fault tests/faults/dac_bits_exchanged.patch exchanges the weights of bits 3 and 4 of the DAC. The model follows it and still agrees with the transistors, and the step from code 15 to 16 reads -34.0% at tt, which the row fails.

`make q-budget` builds the model's Q up from the MIM capacitors alone, term by term, at each corner and temperature (design note Q budget from the model's terms). On the present design the device capacitance, mostly the gate oxide at Y, lowers Q by 4 to 10%, least at ss, where the losses lower it most, so the two terms offset each other over the corners (design note Q centred on Butterworth). `make model-spectra` and `make model-grid` carry on the model what is too long for CI: harmonics and two-tone intermodulation at 200 and 400 mVpp, and the trim over the whole grid of corners, supplies and temperatures with mismatch draws of the block parameters. Their results are in the documents Spectra of the model and Trim of the model over the grid in doc/, failures included. The grid's worst trimmed error is +8.17% at ss, 1.32 V, 105 C with mismatch, beyond the +/-7% of the specification, and at 1.08 V and 27 C the model's test mode does not oscillate; both stand in signoff/pending. The model's THD comes from the cells' cubic term alone, so it reads 7.6 to 26.5 dB below the transistors' at 200 mVpp and serves for the shape of THD against amplitude, not for its level.

## Counter logic and flow

The logic bench (benches/logic_bench.py, `make logic`) runs the model's test mode, takes the times at which V(X) changes sign after tm rises as the squared oscillation, and stretches them in time to make 15 cases: counts from 60 to 600 across and beyond the 100 to 400 that the trim accepts, an edge half a clock period inside and outside each end of the gate, tm dropped in mid-count, and a count forced near the top so that it must saturate at 1023. The self-checking testbench benches/logic/tb_logic.sv compares the counter with a cycle-exact reference in every clock period and checks done, the hold after done and the reset by tm (logic.errors). benches/logic/tb_logic_reset.sv starts from unknown flops with cmp unknown or toggling and counts every output bit that is X or Z after reset and during and after a count (logic.unknown_outputs). The planted fault tests/faults/counter_edge_detect_first_flop.patch feeds the edge detector from the first synchroniser flop. Run on the edges of a 9.7 MHz sine, every one of the 15 cases fails with it, and the sign-off's fault run must see logic_bench fail.

The flow bench (benches/flow_bench.py, `make flow`) takes haygm_counter through OpenROAD-flow-scripts on the ihp-sg13g2 platform with its slow and fast corners (flow/config.mk and flow/haygm_counter.sdc), in a temporary folder under /tmp because the flow's makefiles break on a path with a space. OpenSTA then loads the routed netlist and its parasitics with one corner at a time and a 5% early and late derate (flow/signoff_timing.tcl). tm and cmp enter two-flop synchronisers, so they carry a 2 ns maximum delay to the first stage and no hold check. The parasitics are the flow's single set at both corners, not scaled for the corner.

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup and hold slack, slow corner (ns) | 1.720, 0.357 |
| setup and hold slack, fast corner (ns) | 1.887, 0.118 |
| cells (registers) | 182 (27) |
| die | 150 x 150 um |

These come from `signoff sim signoff/haygm.toml flow` on the commit that added the flow, in 61 CPU-seconds.

## Datasheet

doc/datasheet.md is the user's guide to the IP: pins, operating conditions, the trim procedure for a production tester, and the table of every row with its worst figure, margin and source. `python3 doc/make_datasheet.py build/signoff/haygm --source "..."` draws its plots into doc/plots/ and writes its results table from a sign-off run's folder.

## Trim procedure

The tester sets code 16, raises tm, waits for done and reads the count. `python3 trim/haygm_trim.py --count N --vdd V` takes that count together with the supply V that the tester set. It converts the count into an implied f-3dB of k x N x 50 kHz, with k taken at that supply, predicts f-3dB at every code from trim/law_table.csv and prints the supply, k, and the code nearest the table's 27 C target with its pins t0 to t4. A count outside 100 to 400, a supply outside 1.08 to 1.32 V or not a number, or a code pinned at 0 or 31 with more than half a step left, is an error, and the command exits with status 1.

The table is generated by `make law-table`. Its code rows come from an ac sweep of all 32 codes at tt on the extracted core (the code_sweep bench). The ratio of f-3dB to the oscillation frequency moves with the supply by more than one k can hold, so the table holds one k for each trim supply (1.08, 1.2 and 1.32 V), and the trim procedure interpolates linearly between them. Each k is the middle of the least and the greatest f-3dB over the oscillation frequency at code 16 among the runs at its supply: the trim points (tt, ss and ff at 27 C) and, at 1.08 and 1.32 V, the temperature ends (ss and ff at -40 and 105 C). The k values are regenerated from those runs (document Test mode at the trim points and the temperature ends): 0.9772 at 1.08 V, 0.9918 at 1.2 V and 0.99575 at 1.32 V. The table's comments give the greatest distance of any point from its k and list the trim points whose runs did not finish, which the fit leaves out. The target, 10.160 MHz, is 10 MHz over one plus the mean middle of the band that f-3dB drifts over from -40 to 105 C at a held code, -1.58% (trim bench on the extracted core with the loaded next stage: -3.46% to 0 at tt, -3.88% to 0 at ss, -2.14% to 0 at ff), so that the trimmed drift is centred on 10 MHz rather than starting from it.

## Test mode at the trim points

`make trim-points` runs the tm bench (the whole filter with the clock, the comparator and the co-simulated counter) at the tester's nine trim points, tt, ss and ff at 1.08, 1.2 and 1.32 V, all at 27 C, and at the eight temperature ends, ss and ff at 1.08 and 1.32 V and -40 and 105 C, where the spread of f-3dB over the oscillation frequency ends. It writes the document Test mode at the trim points and the temperature ends with the count, the swing at X, f-3dB over the oscillation frequency and the match of each point under the committed law table. A run that stops, needs the rerun at the finer step or swings outside 120 to 250 mVpp at X is listed as a miss, and the target fails. On the cells and benches of d30e28f every one of the 17 points finished, the swing at X lies within 133.1 to 188.0 mVpp, and the match within -1.84 to +2.29%. The same figures feed `make law-table`, which fits k = 0.9772 at 1.08 V, 0.9918 at 1.2 V and 0.99575 at 1.32 V, with every point within 2.16% of its supply's k. The project's own row test_mode_ff_cold holds the match at ff, 1.08 V, -40 C, the low end of that spread, in every sign-off run (design note Test-mode match at the fast crossings).

`make amplitude-loop` runs the amplitude bench (benches/amplitude_bench.py) at the nine trim points and the three sign-off corners and writes the document Test-mode amplitude loop. The bench runs the test mode for 8 us with the clock held low, then again with the loop opened at the tail gate, held at the closed loop's mean, and prints the swing, the settling time within 5% of it, the overshoot, the ringing after the first return to the final swing, the ripple on the loop node and the shift of the oscillation frequency that the ripple causes. The swing at X, the count and f_osc of every test-mode run in CI are judged too: the project's own rows test_mode_swing, trim_swing and thd_swing hold the swing at X of the tm, trim and thd benches' test-mode runs within 120 to 250 mVpp, so a dead oscillation fails whatever its count.

## Corner crossings

`make crossings` runs the shortest bench of every block once at seven crossings of the sign-off corners. At six of them one setting of ss or ff moves to the other end of the specification's range (for example ss at 105 C, or ss transistors with bcs resistors and capacitors), and at ff_low_supply_cold, ff at 1.08 V and -40 C, both the supply and the temperature move. It writes every figure, with the limit of the row that judges it, to the Corner crossings document in doc/. The crossing corners are declared in crossings/haygm_crossings.toml, outside signoff/, because CI runs every configuration there whole and `signoff sim --at` cannot move the resistor and capacitor corners. Each run pins the crossing's supply and temperature, so a row's own sweep adds no run. Most of its time is in the seven tm runs (about 11 CPU-minutes each); `make crossings CROSSINGS_JOBS=7` runs seven simulations at a time.

The last run (document Corner crossings, on the cells and benches of d30e28f, with the cmfb bench of dfa3d8a) gave figures in all 56 runs: the seven tm runs finished at the 0.5 ns step with counts 169 to 253, swings of 133.1 to 186.2 mVpp at X and matches of -1.648 to +2.291%, and the cmfb bench found its operating points at every crossing, 78.94 deg least at ff_cold. One miss is left, the saturation margin at ff_low_supply at code 31 (-6.509 mV), a code that its trim does not reach: on the earlier merged netlist the headroom bench read +10.34 mV there at code 14 and +7.96 mV at code 16, where its trim lands with 3-sigma bias mismatch (`HAYGM_MARGIN_CODE=14`, design note Saturation at ss, 1.08 V, 105 C, code 31). It stands in signoff/pending (crossings_final).

## Trim with mismatch

`make trim-mismatch` runs the trim bench's whole flow (test mode at code 16 and 27 C, the trim procedure, ac at the held code at -40, 27 and 105 C) on 10 mismatch samples at ss and at ff, with a seed of its own (TRIM_MISMATCH_SEED, 7), and writes the document Trim with mismatch in doc/, with stopped runs, runs that needed the finer step and misses listed. It took about 70 minutes with three simulations at a time beside other simulations. Its run on 13fc5eb finished every test mode at the 0.5 ns step and trims every sample within +/-7% (worst +5.85%), but Q's sigma at 27 C is 1.63% at ss and 1.86% at ff, and four samples match their trim point beyond 3% (-4.06% to +5.21%) (pending row trim_mismatch).

## Comparator offset

`make comparator-offset` runs the tm bench and the comparator bench with 20 mismatch samples at ss and at ff (OFFSET_JOBS=N simulations at a time) and writes the document Comparator offset against the test-mode swing in doc/. Its run on 13fc5eb gives a comparator offset of 19.9 mV (|mean| + 3 sigma) at ss against half the least peak at X, 32.5 mV (130.0 mVpp), and a latch that settles from the least input (0.1 mV beyond each flip point) within 1.02 ns against half the clock period. Every tm run gave a swing, but ss sample 9 finished only at the rerun at the finer step and the comparator run of ff sample 16 stopped with 'timestep too small', so the target fails and comparator_offset_budget stays in signoff/pending.

## Layout

The drawn core is one transconductor, haygm_ota, and its common-mode feedback, haygm_cmfb. Each cell is placed and wired by one Magic script, layout/haygm_ota.tcl and layout/haygm_cmfb.tcl, from the kit's device generators in Magic's sg13g2 technology. Every device size sits at the top of its script, so a size change is a one-line edit. Build both cells with

    make layout

which writes build/layout/haygm_ota.gds and build/layout/haygm_cmfb.gds. Magic leaves EXTBlock (111/0) out of its rppd resistors, so the target adds it with layout/add_extblock.py. `make layout-png` renews the snapshots layout/haygm_ota.png and layout/haygm_cmfb.png.

| Cell | Size | Area | DRC errors | LVS | Wiring capacitance |
|---|---|---|---|---|---|
| haygm_ota | 164.4 x 128.3 um | 21081 um2 | 0 | match | 1368 fF |
| haygm_cmfb | 44.4 x 122.3 um | 5428 um2 | 0 | match | 249 fF |

The figures come from `signoff run signoff/haygm_core.toml --only drc,lvs,pex` (the kit's KLayout deck, Magic's extraction of capacitance only). The extracted core's CMFB phase margin from `signoff sim signoff/haygm_core.toml core` is 87.9 deg at tt, 90.3 deg at ss and 87.3 deg at ff, with the bias and the DAC still simulated from their schematics (84.7 deg at tt on the schematic).

### Matching

Every matched group is a row of unit devices with a dummy at each end. A dummy has its gate, source and drain shorted to its own rail (vss for NMOS, vdd for PMOS, both ends on vss for a resistor), and LVS drops shorted devices, so the schematics contain no dummies.

| Group | Arrangement |
|---|---|
| XM1/XM2 and XM1C/XM2C | one row each, dummy A B B A dummy, units of two fingers with the source in the middle |
| XM3/XM4 | dummy A B B A dummy, units of one finger |
| XT1/XT2 | one row of 28 fingers whose drain stripes go to s1 and s2 in turn, symmetric about the row center |
| XLP/XLN | six rows of 26 fingers whose drain stripes go to outp and outn in turn, every other row mirrored |
| XCP/XCN | one row of 8 fingers, drains in turn as above |
| XN1/XN2 | dummy A B B A dummy, units of one finger |
| XP1/XP2 | dummy A B B A dummy, units of two fingers |
| XRP/XRN | 12 straight rppd segments, dummy, XRP and XRN in turn, dummy |

Each sense resistor is five straight 116 um segments in series, the schematic's b = 4. The chain reads 295.2 kOhm against 296.1 kOhm for the bent device at tt and 27 C (ngspice operating point, rppd typical), 0.3% low, because the kit's model adds length for each bend. Each triode device is split into units of 0.88 and 0.87 um, because the generators draw widths in 10 nm steps. Each device gets one unit of each width, so it keeps its 1.75 um.

### Wiring and ties

Devices connect on Metal1, each row on horizontal Metal2 tracks, and each net on one vertical Metal3 trunk at the left edge of the cell, where the port labels are. In haygm_ota the trunks of the two sides mirror about vdd, and the output tracks of the PMOS rows are spread over the stripes, because adjacent outp and outn tracks coupled the outputs (design note OTA output wiring). The sense caps connect on TopMetal1 and Metal5. Only vss taps the substrate. Substrate tie strips run between the NMOS rows, and NWell tie strips 1 um tall (NBL.a) run between the PMOS rows.

### Checks

`signoff extract signoff/haygm_core.toml haygm_ota` matches one cell in about 2 s and writes build/extracted/haygm_ota.spice. `signoff run signoff/haygm_core.toml --only drc,lvs,pex` checks both cells in about 10 s.

`make layout-rules` builds both cells and checks two of the kit's rules on them: latch-up (LU.b, every part of an N+ active area outside NWell within 20 um of a substrate tie) and the wide-metal spacing rules (M1.e, M1.f, M2.e to M5.f and TM2.bR). You can check any GDS with `python3 layout/check_rules.py FILE.gds --top CELL`. Each violation is printed with its rule, layer, place and measured value, and the command exits with status 1. A missing, unreadable or empty file, or a missing top cell, is an error with status 2.

The script is stricter than the kit's KLayout deck in two cases. The deck passes an N+ shape as a whole once any part of it is near a tie, and it misses two wide lines that are too close, because each wide line shields itself in the deck's spacing check. Both cases are flagged here. The fault tests/faults/layout_missing_upper_tie.patch drops the tie strip above the input pair top row of haygm_ota, which the deck passes and `make layout-rules` reports. The fault tests/faults/krummenacher_series.patch wires XM3 and XM4 in series between the sources, in cells/haygm_ota.spice and in the layout script alike, so the extraction still matches its schematic; its build runs `make extract`, and the ac bench then reads 4.50 MHz at tt (`signoff sim` on a patched copy), which the function_typ row fails.

### Extracted core in the filter benches

signoff/haygm.toml gives both cells their layout, so the filter benches simulate the drawn core. Magic extracts every finger as its own device (234 in haygm_ota), which made a test-mode run take more than 20 minutes. `make extract` therefore runs `signoff extract` and then layout/merge_fingers.py, which writes the fingers that share every net and every parameter but their junctions as m copies of one finger, with the finger's own w, l and pre_layout=0 and the group's mean junction areas and perimeters, and drops the dummies, whose terminals all sit on one net (haygm_ota keeps 14 devices, haygm_cmfb 5 and its resistor segments). One device of ng fingers would not be equivalent, because the kit's model card divides the fringe capacitance by ng. Every wiring capacitor stays as extracted, and signoff/haygm.toml names the merged netlists as the cells' extracted views. `make merge-check` runs the ac bench at ff, 1.08 V, 27 C and code 16 on the merged netlist and on Magic's: on 1abf11a both read f-3dB 11.509 MHz, f0 11.984 MHz and Q 0.6826, the same to the printed digit. Each OTA output carries about 163 fF of wiring, most of it to vbp and vdd across the PMOS load rows, and C1 and C2 were resized for the drawn core.

The extracted netlists renumber the devices, so a probe such as @n.xdut.xg1.xt1.nsg13_lv_nmos[vdss] finds nothing. Nets keep their schematic names, and v(xdut.xg1.s1) still works. The headroom bench is therefore a command bench (benches/headroom_bench.py). It reads haygm_ota from the netlist under test, finds every finger of the tails (gate on vbn), the fixed loads (vbp) and the CMFB loads (cmc) by its nets, and reads each finger's vdss in G1 to G4 at the filter's operating point. A device's margin is the least over its fingers. Because the filter's own devices are read, every mismatch sample is measured on its own draws. On the schematic the bench repeats the figures of the plain deck that it replaces within 0.001 mV at tt, ss and ff, mismatch samples included.

| Corner | cm_err_mv, 5 samples, extracted | cm_err_mv, 5 samples, schematic | sat_margin_mv at -40, 27, 105 C, extracted | sat_margin_mv at -40, 27, 105 C, schematic |
|---|---|---|---|---|
| tt | -17.18 to 12.77 | -11.99 to 11.30 | 178.9, 130.2, 52.1 | 180.1, 131.1, 52.8 |
| ss | -23.42 to 9.60 | -17.47 to 6.50 | 74.6, 40.6, 3.27 | 73.8, 39.8, 2.55 |
| ff | -10.02 to 17.06 | -8.17 to 17.81 | 203.3, 148.7, 61.0 | 204.1, 149.3, 61.1 |

These come from `make rtl extract` and then `signoff sim signoff/haygm.toml headroom --corner tt,ss,ff --samples 5 -j 2 --out build/h3/headroom_extracted`, and the same with `--schematic --out build/h3/headroom_schematic` for the schematic columns, on commit f4e222a with its cells, signoff configuration and headroom bench code unchanged. The saturation row brings its own -40, 27 and 105 C, so no `--at` is given. The least margin at ss, 105 C belongs to the CMFB loads of G2 (XCP and XCN) at the output peaks. The common-mode spread is wider on the extracted core, where every finger takes its own mismatch draw, and ss sample 4 comes closest to the limit, at -23.42 mV or 6.58 mV inside -30 mV.

`make ota_dc` runs its bench on the schematic, because G/gm1 needs the gm of XM1 by name. The g_temp bench no longer prints gm1 and the bias core's gm, so it runs on the extracted core. There it gives G = 356.5 uS at tt, 27 C against 364.8 uS on the schematic, and a drift from 27 to -40 C of -2.79% against -1.64%. The schematic gives exactly the same figures when XM3 and XM4 are each split into the 0.88 and 0.87 um units of the layout, so the shift comes from the narrower triode devices in the model, not from wiring. The 2.3% loss of G accounts for about a third of the f-3dB drop above.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| benches/ | ngspice decks, the command benches (tm, trim, thd, cmfb, headroom, model, logic, flow) and the counter's testbenches |
| rtl/ | the counter and its co-simulation wrapper |
| trim/ | the trim procedure and its law table |
| model/ | the Verilog-A model and its Python runs, with the spectra and grid-trim scripts |
| flow/ | the counter's OpenROAD flow settings, constraints and driver |
| measure/ | f-3dB, peaking, THD and noise measurements |
| tests/ | pytest tests, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet and its generator, the design review table, the design notes and the recorded sweeps |
| layout/ | the layout scripts of the drawn core, their snapshots, the EXTBlock step and the layout rule script |
| crossings/ | the crossing corners, their runner and the generator of the crossings document |
