* Output common-mode feedback

.subckt haygm_cmfb outp outn vref cmc vbn vdd vss

* common-mode sense
XRP outp sense vss rppd w=0.5u l=116u b=4      ; 300 kOhm, above 100/G so the loss stays under 1% of G
XRN outn sense vss rppd w=0.5u l=116u b=4      ; matches XRP
XCFP outp sense cap_cmim w=14u l=14u             ; bypasses the sense pole of 150 kOhm with the resistor and gate parasitics
XCFN outn sense cap_cmim w=14u l=14u

* error amplifier pair, sense on the far side so a high common mode raises cmc
XN1 cmc vref cs vss sg13_lv_nmos w=6u l=1u ng=1     ; gm/Id near 20 for loop gain at a phase margin of 74 deg or more
XN2 drain2 sense cs vss sg13_lv_nmos w=6u l=1u ng=1

* tail, 2 bias units
XT1 cs vbn vss vss sg13_lv_nmos w=16u l=1u ng=4

* diode loads
XP1 cmc cmc vdd vdd sg13_lv_pmos w=26u l=1.25u ng=4      ; equal to the OTA cmc device
XP2 drain2 drain2 vdd vdd sg13_lv_pmos w=26u l=1.25u ng=4
.ends
