* Bench fixture, next-stage load and clock buffer

* next biquad input, one more transconductor on its own supply
.subckt haygm_next_stage yp yn vss
Vsupply vddl vss {vdd}
XLOAD yp yn lp ln lbn lbp lcm vddl vss haygm_ota
Vlp lp vss 0.85
Vln ln vss 0.85
Ibn vddl lbn 10u
XMBN lbn lbn vss vss sg13_lv_nmos w=8u l=1u ng=2
Ibp lbp vss 10u
XMBP lbp lbp vddl vddl sg13_lv_pmos w=104u l=5u ng=13
Vlcm lcm vss {vdd-0.55}
CLP yp vss 50f
CLN yn vss 50f
.ends

* clock buffer, two inverters after the 100 ps source
.subckt haygm_clock_buffer a y vdd vss
XM1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM2 m a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM3 y m vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM4 y m vss vss sg13_lv_nmos w=2u l=0.13u ng=2
.ends
