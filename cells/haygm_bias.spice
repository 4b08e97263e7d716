* Constant-gm bias

.subckt haygm_bias pbias nbias vdd vss
* core NMOS, 1 to 4
XM1 nbias nbias vss vss sg13_lv_nmos w=3.2u l=3.5u ng=1      ; 5.5 uA/sq at 5 uA, the OTA input pair's density; 11 um2 for 2.3% sigma of Iref
XM2A pbias nbias source vss sg13_lv_nmos w=3.2u l=3.5u ng=1
XM2B pbias nbias source vss sg13_lv_nmos w=3.2u l=3.5u ng=1
XM2C pbias nbias source vss sg13_lv_nmos w=3.2u l=3.5u ng=1
XM2D pbias nbias source vss sg13_lv_nmos w=3.2u l=3.5u ng=1

* reference resistor
XR1 source vss vss rppd w=0.5u l=39.3u b=0     ; about 20 kOhm, sets 10 uA at the DAC output at mid code

* PMOS mirror
XM3 nbias pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=11   ; 11 DAC units, one unit is Iref/22 at 5 uA a branch
XM4 pbias pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=11

* start-up
* kick stays high and XMS1 feeds pbias into nbias until XMS3 carries more than the pull-up.
XMS1 pbias kick nbias vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMS2 kick vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1    ; weak pull-up, 0.3 uA standing current once running
XMS3 kick nbias vss vss sg13_lv_nmos w=0.56u l=0.5u ng=1
.ends
