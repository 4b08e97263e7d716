* Krummenacher transconductor

.subckt haygm_ota inp inn outp outn vbn vbp cmc vdd vss

* input pair, each side a bottom device and a wide top device sharing the gate
* The top device holds the bottom one's drain near its own VGS lower, so the pair acts
* as one long device with about six times the output resistance and no extra bias.
XM1 d1 inp s1 vss sg13_lv_nmos w=10.5u l=0.3u ng=5    ; 2.0 uA/sq at 70 uA
XM1C outn inp d1 vss sg13_lv_nmos w=168u l=0.5u ng=21 ; 0.21 uA/sq, its lower VGS leaves XM1 0.16 V of VDS at tt
XM2 d2 inn s2 vss sg13_lv_nmos w=10.5u l=0.3u ng=5    ; matches XM1
XM2C outp inn d2 vss sg13_lv_nmos w=168u l=0.5u ng=21 ; matches XM1C

* triode degeneration, each device across both sources
XM3 s1 inp s2 vss sg13_lv_nmos w=1.75u l=0.5u ng=1   ; beta1/beta3 = 10, G 365 uS with 2% ripple over +/-200 mV at tt
XM4 s1 inn s2 vss sg13_lv_nmos w=1.75u l=0.5u ng=1   ; matches M3

* tails, seven bias units as fingers each
XT1 s1 vbn vss vss sg13_lv_nmos w=28u l=2u ng=14    ; 70 uA, same finger as the vbn diode so the ratio is 7
XT2 s2 vbn vss vss sg13_lv_nmos w=28u l=2u ng=14

* fixed loads, five bias units as fingers each
XLP outp vbp vdd vdd sg13_lv_pmos w=80u l=2u ng=10  ; 50 uA from vbp, L = 2 um for low gds
XLN outn vbp vdd vdd sg13_lv_pmos w=80u l=2u ng=10

* CMFB share of the load
XCP outp cmc vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2   ; two fingers of the CMFB diode for 20 uA, short L keeps the cmc pole high
XCN outn cmc vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2   ; matches XCP
.ends
