* Krummenacher transconductor

.subckt haygm_ota inp inn outp outn vbn vbp cmc vdd vss

* input pair
XM1 outn inp s1 vss sg13_lv_nmos w=8u l=0.5u ng=4     ; gm1 830 uS at 90 uA for G 375 uS, Vov above 0.1 V at ss -40 C
XM2 outp inn s2 vss sg13_lv_nmos w=8u l=0.5u ng=4     ; matches M1

* triode degeneration, each device across both sources
XM3 s1 inp s2 vss sg13_lv_nmos w=1.75u l=0.5u ng=1   ; beta1/beta3 = 4.6, flattest G over +/-200 mV at ss -40 C
XM4 s1 inn s2 vss sg13_lv_nmos w=1.75u l=0.5u ng=1   ; matches M3

* tail at s1, 9 bias units
XT11 s1 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT12 s1 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT13 s1 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT14 s1 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT15 s1 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT16 s1 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT17 s1 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT18 s1 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT19 s1 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2

* tail at s2, 9 bias units
XT21 s2 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT22 s2 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT23 s2 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT24 s2 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT25 s2 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT26 s2 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT27 s2 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT28 s2 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XT29 s2 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2

* load at outp, 7 bias units
XLp1 outp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XLp2 outp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XLp3 outp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XLp4 outp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XLp5 outp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XLp6 outp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XLp7 outp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2

* load at outn, 7 bias units
XLn1 outn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XLn2 outn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XLn3 outn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XLn4 outn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XLn5 outn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XLn6 outn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XLn7 outn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2

* CMFB share of the load
XCP outp cmc vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2   ; two fingers of the CMFB diode for 20 uA, short L keeps the cmc pole high
XCN outn cmc vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2   ; matches XCP
.ends
