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
XC1A xp xn cap_cmim w=17.70u l=17.70u                 ; C1 0.94 pF, flat with about 1.3 pF of device capacitance across X
XC1B xn xp cap_cmim w=17.70u l=17.70u
XC2A outp outn cap_cmim w=30.99u l=30.99u             ; C2 2.88 pF, f-3dB 10.5 MHz at tt and mid code on the extracted core
XC2B outn outp cap_cmim w=30.99u l=30.99u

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
