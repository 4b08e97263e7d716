# Extracted core in the filter benches

Magic extracts every finger of haygm_ota as its own device, 234 instances against 12 in the schematic, and the filter holds five copies (G1 to G4 and the next stage). A test-mode run on that netlist had not finished after 20 minutes at tt (tm bench), so the whole sign-off could not fit the CI time.

The filter benches now simulate build/extracted/CELL.merged.spice, which layout/merge_fingers.py writes from the extraction: the fingers that share every net and every parameter but their junctions become m copies of one finger, with the finger's own w, l and pre_layout=0 and the group's mean junctions, the dummies are dropped, and every wiring capacitor stays as extracted. At ff, 1.08 V, 27 C, code 16 the ac bench reads f-3dB 11.509 MHz, f0 11.984 MHz and Q 0.6826 on the merged netlist and on Magic's alike (`make merge-check` on 1abf11a). A device of ng fingers is not a substitute, because the kit's model card divides the fringe capacitance by ng and takes the pre-layout overlap unless pre_layout=0 is given (design note Test-mode match at the fast crossings). A test-mode run at tt takes about 11 minutes of one core with the loaded next stage, four runs at a time (674 s). The drawn core's own configuration still simulates Magic's netlist.
