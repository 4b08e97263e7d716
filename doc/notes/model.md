# Verilog-A model

The behavioural model of haygm is the module haygm_model in model/haygm.va, compiled by OpenVAF and loaded into ngspice with `pre_osdi`. It holds the four transconductors (Iod = g (v - tau dv/dt) - g3 v^3, each output with its conductance), the capacitance and loss of X and Y, a first-order CMFB at each node, the input sense resistors, the test switch and the negative-gm pair with its start-up kick. Its ports are those of the top level less the clock, trim and comparator pins, plus xp and xn. The defaults are the model bench's figures at tt, 1.2 V, 27 C and code 16.

The model bench fills the model from block runs at one corner and compares its f-3dB with the transistors' at mid code, in the same fixture (row model_agreement, within +/-2%). You run it with `signoff sim signoff/haygm.toml model --corner tt`. A corner takes about 10 CPU-seconds (9.8 s at ss, 10.5 s at tt and 12.5 s at ff for the whole signoff sim command). model/haygm_model.py compiles the model, writes its model card from a parameter dict and runs its ac response and its test mode without the kit, and the logic bench takes its test-mode edges from it.

## Parameters and their block runs

Every block is biased by haygm_bias and haygm_trim_dac at code 16 with vref at 0.85 V. Conductances count like G, so a resistance R across a node counts as 2/R.

| Parameter | Block run | tt |
|---|---|---|
| g, g3 | haygm_ota, outputs held at 0.85 V, dc sweep of the input over +/-150 mV at each code: slope over +/-30 mV, then the cubic term | 354.61 uS, 1.151e-4 A/V^3 |
| tau | same cell at 10 MHz: the forward current's lag less the gate-drain coupling that the reverse run gives | 83.67 ps |
| gout, gout_cm, cin | same cell at 10 MHz, outputs in antiphase, outputs together, inputs in antiphase | 5.51 uS, 16.39 uS a side, 123.9 fF |
| c1, c2 | the netlist's cap_cmim instances alone | 945.5 fF, 2891.1 fF |
| cgx, cgy, cx_tm | a copy of the top level with X (or Y) driven in antiphase at 10 MHz and the other node held, tm low and high | 2.672 pF, 1.245 pF, 31.0 fF |
| rsense, acm | haygm_cmfb driven alone, and its loop with one haygm_ota, broken at cmc by 1 MH | 286.8 kOhm, 24.29 dB |
| rin | the input sense rppd alone | 97.64 kOhm |
| gneg, ilim | haygm_negative_gm with tm high, dc sweep over +/-200 mV, ilim fitted to ilim tanh(gneg v / ilim) | 34.01 uS, 2.394 uA |
| qkick | the kick capacitor of haygm_negative_gm times VDD | 89.5 fC |

The node runs read everything on X and Y at once: the cells, the CMFB, the test switch, the comparator, the negative-gm pair and the 30 fF wire loads. The model puts all of a node's capacitance except the MIM to vss (cgx, cgy), because only the differential mode sets the response. The next stage is not in cgy, since the fixture adds it. X is read with G4 running, and G4's delay reads as -g tau / 2 across X, so the bench takes it out of cgx and cx_tm because the model's G4 carries its own. The losses in the model are three cell outputs and one CMFB at X and one of each at Y, and they agree with the node runs' real parts within 0.2 uS at every corner (gx_us 20.06 against 20.03 at tt).

## Results

These are `signoff sim signoff/haygm.toml model --corner CORNER`, and the test-mode figures of the transistors are the tm bench at the same corner. Q is read where the phase has turned 90 degrees from its DC value (measure.f0_and_q). Counting the turn from the phase at 10 kHz, as the first bench did, read each Q about 0.0006 lower.

| Corner | f-3dB model, transistors (MHz) | f3db_err_pct | Q model, transistors | f_osc model, tm bench (MHz) | X swing model, tm bench (mVpp) |
|---|---|---|---|---|---|
| tt | 10.4740, 10.4790 | -0.048 | 0.7612, 0.7661 | 9.6731, 9.6702 | 212.6, 209.0 |
| ss | 7.6142, 7.6053 | +0.116 | 0.7354, 0.7398 | 7.2333, 7.2194 | 117.6, 119.6 |
| ff | 13.1231, 13.1316 | -0.065 | 0.7815, 0.7868 | 11.9032, 11.8883 | 284.0, 272.1 |

The least step of G between adjacent codes is +1.516% at tt (code 30 to 31), +1.660% at ss and +1.404% at ff. With tests/faults/dac_bits_exchanged.patch applied to a copy of the tree, the bench at tt gives -34.011% from code 15 to 16 and still meets model_agreement (-0.087%).

## Model without the transconductor's delay

The first model, with Iod = g v - g3 v^3 alone, read f3db_err_pct -0.745 at tt and -1.188 at ff, with Q 0.750 against 0.766 and f0 9.833 against 9.706 MHz at tt. The cells' forward current lags by more than their gate-drain coupling (89 fF of transcapacitance against 59 fF of coupling at tt), and the lag of G2 and G3 raises Q. The bench now reads that lag as tau from the 10 MHz runs of the cell (83.7 ps at tt, 41.0 at ss, 113.2 at ff), and the model applies it to all four cells. f3db_err_pct is then -0.048, +0.116 and -0.065.

## Transconductor sweeps with a tight reltol

With reltol = 1e-6, abstol = 1e-15 and vntol = 1e-9 the transconductor deck took 249 CPU-seconds at tt, because one sweep needed 43718 Newton iterations against 340. G at code 16 moved from 354.6134 to 354.6136 uS with reltol = 1e-5, which the deck now uses (0.25 s a sweep).

## Negative cubic term at ss

At ss, -40 C the cell's G rises from 281.2 uS at zero to 284.3 uS at +/-130 mV, so g3 comes out at -8.22e-5 A/V^3. The model's range for g3 was [0:inf), and OSDI's setup_model stopped the ac run with only an error count in the log. g3 may now take either sign. ngspice only warns about an unknown model parameter, so model/haygm_model.py checks every name, number and range against the Verilog-A source before it writes a model card.

## Test-mode run stopped on an implicit equation

The test-mode transient at tt stopped with 'timestep too small' at 40 ps on the node n1#implicit_equation_0 when the change of capacitance in test mode was written as (c1 + on * cx_tm) * ddt(V(xp, xn)), a ddt scaled by a nonlinear variable. Writing the delay terms as charges in the contributions did not help, but the run finished once that one term was dropped. It is now the charge ddt((c1 + on * cx_tm) * V(xp, xn)), and the run takes 0.7 CPU-seconds and oscillates at 9.67 MHz.
