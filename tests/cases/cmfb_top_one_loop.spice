* Small top level with the Y loop's CMFB left out

.subckt small_top inp inn outp outn vdd vss
XBIAS vbn vbp vdd vss small_bias
XG1 inp inn xp xn vbn vbp cmcx vdd vss haygm_ota
XG2 xp xn outp outn vbn vbp cmcy vdd vss haygm_ota
XCMX xp xn vref cmcx vbn vdd vss haygm_cmfb
XC2 outp outn cap_cmim w=20u l=20u
.ends
