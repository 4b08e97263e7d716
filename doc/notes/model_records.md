# Model records: what failed on the way

## Block runs stopped without their parameters

The first run of the model bench over the whole grid at code 16 (`signoff sim signoff/haygm.toml model --corner tt,ss,ff --at vdd=1.08,1.2,1.32 --at temp=-40,27,105`) stopped at five of 27 points, tt and ff at 1.08 V at 27 and 105 C and ss at 1.08 V at 105 C. Every block run had finished there, but the bench's own test-mode check of the model failed (X swings 7.12 mVpp at the end of the run at tt, 1.08 V, 27 C, against the 10 mVpp the model takes as an oscillation), and the bench wrote its parameter record only after that check. The bench now writes model_params.json as soon as the parameters are filled, so the grid trim can run the ac at those points, and the stopped run is still listed as a failure in the grid document.

## A decaying ring gave a count

At ff, 1.08 V, 27 C the model's test mode does not sustain an oscillation: X has decayed to 0.03 mVpp at the end of the run of the nominal part, yet the count window still holds 231 sign changes, and the trim procedure accepted that count and picked code 9. The count alone therefore cannot tell a dead test mode from a live one. The grid trim now applies the model's oscillation test (haygm_model.oscillation) to each part's run and lists each part that fails it, while it keeps the code that the count gives. On transistors, the tm bench at tt, 1.08 V, 27 C (`signoff sim signoff/haygm.toml tm --corner tt --at vdd=1.08`, 339 CPU-seconds) counted 187 with 11.4 mVpp at X, the same count as the model's 187 with 7.12 mVpp, so the small swing at 1.08 V is the circuit's and not only the model's.

## Transistor ac at ss, -40 C

In the grid trim's block runs at codes other than 16, the model bench's transistor ac stopped at ss, -40 C, at 1.2 V with code 26 and at 1.32 V with codes 21, 22 and 25. Its operating point failed after a singular matrix in the CMFB at X (xdut.xcmx), and ngspice then gave up the ac with 'Timestep too small' on node inp. The block runs before it had finished, so the model's parameters at those points are complete and the trim uses them. Only the comparison with the transistors is missing there, and the fixture of that ac (the command benches' shared deck writer) was left as it is.
