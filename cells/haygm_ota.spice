* Krummenacher transconductor

.subckt haygm_ota inp inn outp outn vbn vbp cmc vdd vss

* input pair
XM1 outn inp s1 vss sg13_lv_nmos w=8u l=0.5u ng=4     ; gm1 830 uS at 90 uA for G 375 uS, Vov above 0.1 V at ss -40 C
XM2 outp inn s2 vss sg13_lv_nmos w=8u l=0.5u ng=4     ; matches M1

* triode degeneration, each device across both sources
XM3 s1 inp s2 vss sg13_lv_nmos w=1.75u l=0.5u ng=1   ; beta1/beta3 = 4.6, flattest G over +/-200 mV at ss -40 C
XM4 s1 inn s2 vss sg13_lv_nmos w=1.75u l=0.5u ng=1   ; matches M3

* tails, nine bias units as fingers each
XT1 s1 vbn vss vss sg13_lv_nmos w=36u l=2u ng=18    ; 90 uA, same finger as the vbn diode so the ratio is 9
XT2 s2 vbn vss vss sg13_lv_nmos w=36u l=2u ng=18

* fixed loads, seven bias units as fingers each
XLP outp vbp vdd vdd sg13_lv_pmos w=112u l=2u ng=14  ; 70 uA from vbp, L = 2 um for low gds
XLN outn vbp vdd vdd sg13_lv_pmos w=112u l=2u ng=14

* CMFB share of the load
XCP outp cmc vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2   ; two fingers of the CMFB diode for 20 uA, short L keeps the cmc pole high
XCN outn cmc vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2   ; matches XCP
.ends
