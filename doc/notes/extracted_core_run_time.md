# Extracted core in the filter benches

Magic extracts every finger of haygm_ota as its own device, 234 instances against 12 in the schematic, and the filter holds five copies (G1 to G4 and the next stage). A test-mode run on that netlist had not finished after 20 minutes at tt (tm bench), so the whole sign-off could not fit the CI time.

The filter benches now simulate build/extracted/CELL.merged.spice, which layout/merge_fingers.py writes from the extraction: fingers with the same gate, body, length and finger width between the same two nets become one device with ng fingers and the summed junctions, and every wiring capacitor stays as extracted. The extraction is capacitance only, so the merged devices are exactly parallel. The ac bench at tt, mid code reads 10.470 MHz on the merged netlist against 10.514 MHz on Magic's, and a test-mode run takes about 10 minutes of one core on the loaded machine. The drawn core's own configuration still simulates Magic's netlist.
