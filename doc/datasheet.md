# haygm datasheet

haygm is a fully differential second-order Gm-C low-pass filter, Butterworth with its corner at 10 MHz, for the channel-select stage of a receiver baseband on IHP SG13G2 (sg13_lv devices). Four Krummenacher transconductors and integrating capacitors of MIM and gate oxide form a Tow-Thomas loop with Q = 0.707, two continuous-time CMFB loops hold the internal and output common modes just below the input common mode, and a constant-gm bias with a 5-bit current DAC sets the corner. A production tester trims the corner in one test mode of about 13 us: the filter oscillates near its corner, an on-chip comparator squares the oscillation, and the SystemVerilog counter haygm_counter counts it. No analog measurement is needed.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| inp, inn | input | 0.85 V common mode, 200 mVpp differential nominal | signal input; the common mode sets the output common mode |
| outp, outn | output | 0.85 V common mode | filtered output, to drive the next biquad's transconductor |
| clk | input | CMOS, 100 MHz | comparator clock in test mode; may be held low in normal operation |
| tm | input | CMOS | test mode, asserted high |
| t0 to t4 | input | CMOS | trim code, t0 the least significant bit; code 16 is mid-scale |
| cmp | output | CMOS | comparator output in test mode, low in normal operation |
| vdd, vss | supply | 1.08 to 1.32 V | one supply for the analog blocks and the comparator |

The counter is a separate logic block, placed in the digital part of the chip.

| Port of haygm_counter | Direction | Function |
|---|---|---|
| clk | input | the same 100 MHz clock |
| tm | input | test mode; low resets the counter |
| cmp | input | haygm's cmp, synchronised inside by two flip-flops |
| count[9:0] | output | number of cmp edges, both directions, in the gate of 1000 clock periods |
| done | output | asserted when the gate has closed and count holds |

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Input common mode | 0.85 V, set by the stage ahead |
| Source impedance | 1 kOhm a side, as in every bench |
| Load | the input of one more haygm transconductor, whose outputs drive the next biquad's X node (2.7 kOhm and 2 pF across them, held by its own CMFB), and 50 fF a side |
| Clock | 100 MHz, 100 ps edges through a buffer, needed only in test mode |
| Process | tt, ss (with slow resistors and MIM capacitors) and ff (with fast resistors and MIM capacitors) |

The output common mode follows the input common mode through two 100 kOhm sense resistors across inp and inn, so the filter draws no reference from the supply. The CMFB target lies below that sensed reference by an offset that follows the trim code, which gives the transconductors' loads their headroom at high codes and low supply. At ss, 1.08 V, 105 C the outputs sit 0.7 mV below the input common mode at code 0, 7.3 mV at code 16 and 11.9 mV at code 31 (headroom bench). The offset is drawn from the CMFB's own reference, so a cascaded biquad that shares the sensed reference does not add the offsets of its stages.

## Trim procedure

The tester trims every part once at 27 C at its own supply, and the code is held at every temperature.

1. Power the part with vdd and the 100 MHz clock running and the input common mode at 0.85 V, with no signal.
2. Set code 16 on t0 to t4 (t4 high, the others low).
3. Raise tm. The loop oscillates near its corner, an amplitude loop holds the swing at X near 150 to 190 mVpp within about 2 us, and the counter waits 300 clock periods (3 us) before it counts.
4. Wait for done, which rises about 1303 clock periods (13.03 us) after tm, the gate of 1300 periods and the synchroniser's delay, and read count[9:0].
5. Pass the count and the supply that you set in step 1 to the trim procedure: `python3 trim/haygm_trim.py --count N --vdd V`, with V in volts. It prints the supply, k, the code and the five pins. It converts the count to an implied f-3dB (k x count x 50 kHz, with k from trim/law_table.csv at that supply), predicts the f-3dB of every code from the table, and picks the code nearest the 27 C target of 10.160 MHz, which centres the drift from -40 to 105 C on 10 MHz.
6. Write the code to t0 to t4 and drop tm. The counter resets, and the filter returns to normal operation.

The procedure refuses a part, with a message and exit status 1, when the count lies outside 100 to 400 (the oscillation is broken), when the supply lies outside 1.08 to 1.32 V or is not a number, or when the nearest code is 0 or 31 and still misses the target by more than half a code step. One count near 200 corresponds to 0.5% of the corner.

The ratio of f-3dB to the oscillation frequency depends on the supply, so the law table holds one k for each trim supply (1.08, 1.2 and 1.32 V). At a supply between two of them the procedure interpolates k linearly. Each k is fitted to the test-mode runs at its supply, the trim points at 27 C and, at 1.08 and 1.32 V, ss and ff at -40 and 105 C, where the spread ends (document Test mode at the trim points and the temperature ends): k is 0.9772 at 1.08 V, 0.9918 at 1.2 V and 0.99575 at 1.32 V, every point lies within 2.16% of its supply's k, and the count's implied f-3dB matches the ac f-3dB within -1.84 to +2.29% at every point.

## Results

Every figure below comes from the run named under the table. Figures marked "transistors, extracted core" come from transistor-level simulation in which haygm_ota and haygm_cmfb are simulated from their extracted layouts and the bias, DAC, negative-gm pair, test switch and comparator are schematics with estimated wire loads. The model row compares the Verilog-A model with those transistors. The margin is the distance from the worst figure to the nearest limit, so a negative margin is a miss. Every miss is listed in signoff/pending with its reason.

<!-- results table: written by doc/make_datasheet.py; do not edit by hand -->

Source run: clean-clone CI run of b1c20d7.

| Row | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|
| f3db_trimmed | at least -7, at most 7 % | 4.388 % | ss | 2.612 % | transistors, extracted core |
| f3db_untrimmed | reported (stretch) | 24.6 % | ff |  | transistors, extracted core |
| peaking | at most 0.5 dB | 0 dB | tt | 0.5 dB | transistors, extracted core |
| noise | at most 300 uV | 176.1 uV | tt | 123.9 uV | transistors, extracted core |
| thd | at most -40 dBc | -52.28 dBc | ss sample 2 | 12.28 dBc | transistors, extracted core |
| thd_400mvpp | at most -40 dBc (stretch) | -44.65 dBc | ss sample 5 | 4.65 dBc | transistors, extracted core |
| function_corners | at least -1, at most 1 dB | -0.536 dB | ss sample 1 | 0.464 dB | transistors, extracted core |
| function_typ | at least 9.3, at most 10.7 MHz | 10.37 MHz | tt | 0.332 MHz | transistors, extracted core |
| power | at most 1.2 mW | 0.8273 mW | tt | 0.3727 mW | transistors, extracted core |
| cmfb_phase_margin | at least 55 deg | 78.96 deg | ff | 23.96 deg | transistors, extracted core |
| cm_error | at least -30, at most 30 mV | -26.42 mV | ss sample 4 | 3.576 mV | transistors, extracted core |
| saturation | at least 0 mV | 3.272 mV | ss temp=105 | 3.272 mV | transistors, extracted core |
| startup | at most 5 us | 3.567 us | ss | 1.433 us | transistors, extracted core |
| test_mode | at least -3, at most 3 % | 1.73 % | ff | 1.27 % | transistors, extracted core |
| model_agreement | at least -2, at most 2 % | 0.645 % | ss | 1.355 % | model against transistors |
| logic_bench | at most 0 | 0  | tt | 0 | RTL, Icarus |
| logic_reset | at most 0 | 0  | tt | 0 | RTL, Icarus |
| flow_violations | at most 0 | 0  | tt | 0 | OpenROAD flow |
| slack_slow | at least 0 ns | 0.3566 ns | tt | 0.3566 ns | OpenROAD flow, OpenSTA |
| slack_fast | at least 0 ns | 0.1183 ns | tt | 0.1183 ns | OpenROAD flow, OpenSTA |
| dac_law_monotonic | at least 0 % | 1.404 % | ff | 1.404 % | transistor block runs of the model bench |
| test_mode_swing | at least 120, at most 250 mVpp | 152.3 mVpp | ss | 32.3 mVpp | transistors, extracted core |
| test_mode_ff_cold | at least -3, at most 3 % | 1.915 % | ff temp=-40 vdd=1.08 | 1.085 % | transistors, extracted core |
| trim_swing | at least 120, at most 250 mVpp | 154.6 mVpp | ss | 34.6 mVpp | transistors, extracted core |
| thd_swing | at least 120, at most 250 mVpp | 146.2 mVpp | ss sample 4 | 26.2 mVpp | transistors, extracted core |

<!-- end of results table -->

### Plots

Each plot names the run that made it at its foot.

![Trimmed response at every corner and temperature](plots/response.png)

![THD against amplitude after trim](plots/thd.png)

![Output noise density](plots/noise.png)

![Test-mode oscillation at X with the count](plots/test_mode.png)

![Trim law](plots/trim_law.png)

The drawn core, haygm_ota and haygm_cmfb, is placed by the scripts in layout/:

![haygm_ota layout](../layout/haygm_ota.png)

![haygm_cmfb layout](../layout/haygm_cmfb.png)

## Departures from the specification's wording

The specification describes the transconductor as a Krummenacher pair in strong inversion with a degeneration ratio beta1/beta3 of about 6.7. The design departs from both, for these reasons:

- The degeneration ratio is 4.6. At 6.7 the ota_dc bench gave a G ripple of 14.6% over +/-200 mV at tt (23.7% at ss, -40 C), because the PSP input devices at L = 0.5 um compress less than square-law devices, against 1.7% at 4.6 (design note OTA and CMFB sizing).
- The input devices run at a gm/Id of about 10, at the edge of moderate inversion (ota_dc bench at tt, mid code: gm 720 uS at 72 uA). That level keeps G/gm1 within -1.6% and +2.6% from -40 to 105 C with the triode pair at the same L, where an input device at half that current density moved G by +7.1% and -7.8% at tt, because the triode pair's conductance follows VGS - VT while a moderate-inversion gm does not. Going deeper into strong inversion would raise VGS1 and take the headroom that the tails need at ss, 1.08 V (design notes G over temperature with a moderate-inversion input device and Saturation at ss, 1.08 V, 105 C, code 31).

The specification names MIM integrating capacitors. Most of the output node's capacitance is NMOS gate oxide instead, whose process corner runs against the transistors' losses, so Q stays within 0.7% of 0.707 over the corners (design note Q centred on Butterworth).

## Known limits

Every miss is listed in signoff/pending with its figure and reason, and the design notes in doc/notes/ give the causes and what was tried. These matter to a user of the IP:

- Q's mismatch sets most of the trimmed error of a part. Over 10 mismatch samples at ss and at ff, Q at 27 C has a sigma of 1.57% at ss and 1.88% at ff, and one sample in ten trimmed to -7.46% at ss, -40 C (document Trim with mismatch; design note Trimmed error budget).
- The test-mode swing is regulated, but the amplitude loop rings after its start at low supply (the envelope comes back up to 20.7% above its final swing at ss, 1.08 V, -40 C) and takes up to 2.03 us to settle within 5%. The count starts at 3 us, after every run measured has settled (document Test-mode amplitude loop).
- The trim over the whole grid of corners, supplies and temperatures, run on the model with mismatch draws, reaches +8.17% at ss, 1.32 V, 105 C and -7.68% at ff, 1.08 V, 105 C, because the test-mode constant k moves with the supply (0.966 at 1.08 V to 1.020 at 1.32 V on the model). The nominal parts stay within +4.81%, and the rows judged on transistors at the nominal corners within +/-7% (document Trim of the model over the grid).
- The model's THD comes from the transconductors' cubic term alone and reads 7.6 to 26.5 dB better than the transistors at 200 mVpp. Use the transistor figures for THD (document Spectra of the model).
