* Krummenacher transconductor

.subckt haygm_ota inp inn outp outn vbn vbp cmc vdd vss

* input pair, each side a bottom device and a wide top device sharing the gate
* The top device holds the bottom one's drain near its own VGS lower, which raises the
* output resistance about five times without a bias line. The bottom device alone sets
* the inversion level, and the triode pair has the same L so that G tracks gm1 over temperature.
XM1 d1 inp s1 vss sg13_lv_nmos w=8u l=0.5u ng=4     ; 4.4 uA/sq at 70 uA, gm/Id 10, the first circuit's inversion level
XM1C outn inp d1 vss sg13_lv_nmos w=98u l=0.8u ng=4 ; wide fingers for the lowest VT, leaves XM1 0.21 V of VDS at tt
XM2 d2 inn s2 vss sg13_lv_nmos w=8u l=0.5u ng=4     ; matches XM1
XM2C outp inn d2 vss sg13_lv_nmos w=98u l=0.8u ng=4 ; matches XM1C

* triode degeneration, each device across both sources
XM3 s1 inp s2 vss sg13_lv_nmos w=1.75u l=0.5u ng=1   ; beta1/beta3 = 4.6, G/gm1 moves about 2% from -40 to 105 C
XM4 s1 inn s2 vss sg13_lv_nmos w=1.75u l=0.5u ng=1   ; matches M3

* tails, seven bias units as fingers each
XT1 s1 vbn vss vss sg13_lv_nmos w=56u l=1u ng=14    ; 70 uA, same finger as the vbn diode so the ratio is 7
XT2 s2 vbn vss vss sg13_lv_nmos w=56u l=1u ng=14

* fixed loads, six bias units as fingers each
* Weak inversion keeps PSP's vdss near 0.18 V at ss, 105 C, code 31, and L = 5 um
* keeps their share of the output conductance near 0.8% of G.
XLP outp vbp vdd vdd sg13_lv_pmos w=624u l=5u ng=78  ; 60 uA from vbp, 0.48 uA/sq
XLN outn vbp vdd vdd sg13_lv_pmos w=624u l=5u ng=78

* CMFB share of the load
XCP outp cmc vdd vdd sg13_lv_pmos w=26u l=1.25u ng=4   ; one CMFB diode for 10 uA, L = 1.25 um keeps the cmc pole above the loop's unity gain
XCN outn cmc vdd vdd sg13_lv_pmos w=26u l=1.25u ng=4   ; matches XCP
.ends
