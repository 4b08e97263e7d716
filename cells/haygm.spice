* haygm biquad top level

.subckt haygm inp inn outp outn clk tm t0 t1 t2 t3 t4 cmp vdd vss
* input common-mode sense, the output common-mode reference
XRS1 inp vref vss rppd w=0.5u l=192u b=0            ; 100 kOhm a side, 1% of gain against 1 kOhm sources
XRS2 inn vref vss rppd w=0.5u l=192u b=0

* bias and trim
XBIAS pbias nbias vdd vss haygm_bias
XDAC t0 t1 t2 t3 t4 pbias vref vbn vbp vdd vss haygm_trim_dac

* transconductors
* G1 input to X, G2 X to Y, G3 Y back to X inverted, G4 damps X through the test switch
XG1 inp inn xp xn vbn vbp cmcx vdd vss haygm_ota
XG2 xp xn outp outn vbn vbp cmcy vdd vss haygm_ota
XG3 outn outp xp xn vbn vbp cmcx vdd vss haygm_ota
XG4 g4n g4p xp xn vbn vbp cmcx vdd vss haygm_ota

* common-mode feedback, one loop a node
* Both loops take their tails from vbn, so the CMFB share of the load current follows the code.
XCMX xp xn vref cmcx vbn vdd vss haygm_cmfb
XCMY outp outn vref cmcy vbn vdd vss haygm_cmfb

* integrating capacitors, each split in two with opposite plates to balance the plate parasitics
XC1A xp xn cap_cmim w=28.81u l=28.81u                 ; C1 2.49 pF, C1/C2 = 0.75 for a flat response with the node losses at X
XC1B xn xp cap_cmim w=28.81u l=28.81u
XC2A outp outn cap_cmim w=33.17u l=33.17u             ; C2 3.30 pF, sets f-3dB near 10.3 MHz at tt and mid code
XC2B outn outp cap_cmim w=33.17u l=33.17u

* estimated wire and plate loads
CWXP xp vss 30f
CWXN xn vss 30f
CWYP outp vss 30f
CWYN outn vss 30f

* test mode
XMI1 tmb tm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI2 tmb tm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XSW xp xn vref g4p g4n tm tmb vdd vss haygm_test_switch
XNGM xp xn tm vbn vbp vdd vss haygm_negative_gm
XCMP xp xn clk tm cmp vdd vss haygm_comparator
.ends
