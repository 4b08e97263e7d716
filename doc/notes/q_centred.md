# Q centred on Butterworth

The filter's Q is now 0.707 at tt, 27 C, and stays within 0.7% of it at ss and ff. C1 sets Q against the 1.3 pF of device capacitance across X, and most of Y's capacitance is NMOS gate oxide (XMCYP and XMCYN, 162u/2u each, about 4 pF a side) instead of MIM. Gate oxide is thicker at the ss corner and thinner at ff, so its capacitance moves the opposite way to the transistors' losses and delay, and the MIM corner no longer matters.

| Device | tt | ss | ff | Temperature, -40 to 105 C |
|---|---|---|---|---|
| cap_cmim, 10/10 um | 151.6 fF | +9.9% | -9.9% | +0.05% |
| NMOS gate at 0.85 V, 10/10 um | 1231.8 fF | -3.6% | +3.8% | -2.8% |
| PMOS drain junction, 100/0.5 um, off | 53.6 fF | +0.7% | -0.6% | +1.2% |

These come from a small ac deck at 10 MHz with the kit's corner libraries (mos_tt, ss, ff with cap_typ, wcs, bcs), at 27 C unless stated. Device and wiring capacitance of the cells (mostly junctions and overlaps) is flat over the corners, within 0.4% in the model bench's node runs.

## Why Q moved over the corners

Q is about the square root of C1eff/C2eff, lowered by the losses and raised by the cells' delay (design note Q budget from the model's terms). Before this change, MIM was 42% of the capacitance across X and 82% across Y, so the MIM corner moved Q by -2% at ss and +2% at ff, and the losses at ss, 1.08 V moved it a further 2 to 3% down. The result was 0.734 at ss, 0.767 at tt and 0.788 at ff at 27 C (trim bench, clean-clone CI run of 669e1b9).

Shrinking C1 alone to centre Q lowers X's MIM share further and widens the spread. Gate oxide at Y turns the MOS corner's capacitance into a term that opposes its losses. The model at tt gives these shifts of Q from the capacitance alone (model/haygm_model.py, parameters of `signoff sim signoff/haygm.toml model --corner tt`):

| Corner of the capacitors | Q shift |
|---|---|
| MIM wcs, oxide typical | +0.18% |
| MIM bcs, oxide typical | -0.23% |
| oxide ss, MIM typical | +1.98% |
| oxide ff, MIM typical | -2.02% |
| ss pairing (wcs, oxide ss) | +2.13% |
| ff pairing (bcs, oxide ff) | -2.24% |

The compensation pairs the gate oxide with the transistors' own corner, which is set by the same oxide, not with the MIM corner, which is now nearly neutral. A wafer whose MIM falls at one end and MOS at the other moves Q by less than 0.25% more than the paired corners.

## Attempts

| Attempt | What changed | Q at 27 C (tt, ss, ff) | Source |
|---|---|---|---|
| 1 | C1 alone sized for Q = 0.707 at tt with f-3dB held (0.62 pF) | 0.707, -4.04%, +3.57% | model, block runs of the grid at code 16 |
| 2 | as 1, plus flat junction-type capacitance at Y, 2 pF differential, with C2 resized | 0.707, -1.60%, +0.66% | model, same runs |
| 3 | as 1, plus gate oxide at Y, 2.1 pF differential, with C2 resized | 0.707, -0.51%, -0.57% | model, same runs |
| 4 | on transistors, C1 14.38 um, C2 16.38 um, XMCY 162u/2u | 0.7240, 0.7186, 0.7203 (own temperatures) | `signoff sim signoff/haygm.toml model` |
| 5 | C1 14.10 um, C2 17.64 um (kept) | 0.7071, 0.7022 (-0.69%), 0.7051 (-0.28%) | `signoff sim signoff/haygm.toml model --at temp=27` |

Attempt 2 needs about 4 pF a side of junction capacitance (about 7.5 mm of drain width a side), so gate oxide, at 12.3 fF/um2, was chosen. It also lowers the layout's area, since the MIM at Y falls from 2.9 to 0.94 pF.

## Q of the design

Q of the ac response at mid code and at the code that the trim picked (trim bench, transistors, extracted core, with the CMFB target offset of the design note Saturation at ss, 1.08 V, 105 C, code 31; `bash .ci/run` on a clean clone of 80fb7da):

| Corner | Code | Mid code, -40 C | 27 C | 105 C | Trimmed code, -40 C | 27 C | 105 C |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V | 15 | 0.7051 | 0.7076 | 0.7074 | 0.7049 | 0.7075 | 0.7075 |
| ss, 1.08 V | 25 | 0.7018 | 0.7034 | 0.6972 | 0.7014 | 0.7016 | 0.6924 |
| ff, 1.32 V | 9 | 0.7028 | 0.7054 | 0.7055 | 0.7001 | 0.7029 | 0.7042 |

At 27 C every corner lies within 0.8% of 0.707 at both codes, against the design target of 1.5%, and tt within 0.1% against 2%. Q falls at ss, 105 C by 1.3% against 27 C at the trimmed code, because the output conductance rises there (design note Output conductance). That fall stays in the drift term of the trimmed error.

## What it cost

Power is unchanged, since no current moved. The f-3dB at tt and mid code is held near its earlier value (10.43 MHz against 10.48), so the trim codes stay in the same range. Gate oxide adds a series channel resistance; at L = 2 um the real part at Y rose by 0.13 uS (0.04% of G). Its capacitance changes by about 12% per volt, and even orders cancel in the differential output. The common-mode load at Y grows from about 1.2 to 5.2 pF a side, which slows the CMFB loop at Y; the cmfb bench still reads a phase margin of 76.2 degrees or more. Noise, THD and saturation margin are given by the sign-off run in the datasheet.

## The test-mode constant

With Q at 0.707, f-3dB and f0 nearly coincide, and so do f-3dB and the oscillation frequency. The trim bench at 27 C gives f-3dB / f_osc of 1.0007, 1.0014 and 0.9929 at tt, ss and ff, and the tm bench gives 1.0007, 0.9968 (ss, -40 C) and 0.9922 (ff, 105 C). The law table's k is now 0.9968, the middle of these points, which leaves every one within 0.47% (was 2.4%). The k spread was the spread of f-3dB/f0, which Q sets. With the CMFB target offset added afterwards, the same benches read 1.0018, 1.0032 and 0.9937 (trim, 27 C) and 1.0018, 0.9982 and 0.9932 (tm), all within 0.64% of k, and the tm bench's test_mode row reads -0.32 to +0.28% (clean-clone CI run of 80fb7da).
