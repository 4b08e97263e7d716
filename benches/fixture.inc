* Bench fixture, next-stage load and clock buffer

* next biquad input, one more transconductor on its own supply and bias
.subckt haygm_next_stage yp yn vss
Vsupply vddl vss {vdd}
Ibn vddl lbn 10u
XMBN lbn lbn vss vss sg13_lv_nmos w=8u l=1u ng=2
Ibp lbp vss 10u
XMBP lbp lbp vddl vddl sg13_lv_pmos w=104u l=5u ng=13
Vref lref vss 0.85
XLOAD yp yn lbn lbp lref vddl vss haygm_next_load
.ends

* next biquad's transconductor driving its X node, which stands in as its damping (about 1/G) and capacitance
* Its outputs swing on that node as in the biquad, so its gate-drain capacitance carries the Miller part, and the CMFB
* holds the node's common mode.
.subckt haygm_next_load yp yn vbn vbp vref vdd vss
XG1 yp yn xp xn vbn vbp cmc vdd vss haygm_ota
XCM xp xn vref cmc vbn vdd vss haygm_cmfb
RX xp xn 2.7k
CX xp xn 2p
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
