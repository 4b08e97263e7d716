# CMFB sense pole

Both CMFB loops had 4 to 22 degrees of phase margin at tt, 1.2 V, 27 C, mid code (cmfb bench, unity gain near 33 MHz). The two 300 kOhm sense resistors put 150 kOhm in front of the error pair's gate and their own body capacitance, a pole near 26 MHz that sits under the loop's unity gain once the wider 2 um loads slowed the output node. A 120 fF cap_cmim across each sense resistor bypasses that pole, after which the cmfb bench reports 75 to 85 degrees at tt, 80 at ss and 74 at ff. The bypass caps load the outputs differentially, so C1 and C2 were scaled down by 1.2% to keep f-3dB near 10.3 MHz.
