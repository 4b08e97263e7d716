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
XCMX xp xn vrefc cmcx vbn vdd vss haygm_cmfb
XCMY outp outn vrefc cmcy vbn vdd vss haygm_cmfb

* CMFB target below the sensed input common mode
* The target falls with the code, so the loads gain headroom at code 31. A mirror returns
* to vref the current drawn through XRV, so vref itself stays the input common mode.
XRV vref vrefc vss rppd w=0.5u l=96u b=0                 ; 50 kOhm
XMVN vrefc vbn vss vss sg13_lv_nmos w=0.5u l=7.5u ng=1    ; about 0.28 uA at ss, 105 C, code 31, 14 mV across XRV
XMVD pv vbn vss vss sg13_lv_nmos w=0.5u l=7.5u ng=1       ; matches XMVN
XMVP pv pv vdd vdd sg13_lv_pmos w=2u l=2u ng=1
XMVQ vref pv vdd vdd sg13_lv_pmos w=2u l=2u ng=1          ; returns XMVN's current to vref

* integrating capacitors, each split in two with opposite plates to balance the plate parasitics
XC1A xp xn cap_cmim w=14.10u l=14.10u                 ; C1 0.60 pF, Q 0.707 at tt with the 1.3 pF of device capacitance across X
XC1B xn xp cap_cmim w=14.10u l=14.10u
XC2A outp outn cap_cmim w=17.64u l=17.64u             ; C2 0.94 pF, the MIM part of Y
XC2B outn outp cap_cmim w=17.64u l=17.64u

* gate-oxide part of Y
* Most of C2 is thin gate oxide, whose corner runs against the MIM's (-3.6% at ss, +3.8% at ff), so the
* MIM share left at X and the loss at ss no longer spread Q over the corners (design note Q centred on Butterworth).
XMCYP vss outp vss vss sg13_lv_nmos w=162u l=2u ng=18   ; 4 pF a side in strong inversion at 0.85 V; L = 2 um keeps the channel's series loss under 0.1% of G
XMCYN vss outn vss vss sg13_lv_nmos w=162u l=2u ng=18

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
