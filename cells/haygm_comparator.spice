* Clocked comparator

.subckt haygm_comparator inp inn clk tm out vdd vss
* gate the clock with tm
XG1N gclkb clk gn1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XG2N gn1 tm vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XG1P gclkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XG2P gclkb tm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XG3N gclk gclkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XG3P gclk gclkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* StrongARM tail and input pair
XM0 tail gclk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM1 left inp tail vss sg13_lv_nmos w=8u l=0.5u ng=4       ; W L = 4 um2 for 2.8 mV pair offset sigma
XM2 right inn tail vss sg13_lv_nmos w=8u l=0.5u ng=4

* cross-coupled latch
XM3 latn latp left vss sg13_lv_nmos w=4u l=0.2u ng=2      ; L above minimum keeps the latch offset below the pair offset
XM4 latp latn right vss sg13_lv_nmos w=4u l=0.2u ng=2
XM5 latn latp vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2
XM6 latp latn vdd vdd sg13_lv_pmos w=4u l=0.2u ng=2

* reset switches
XP1 latn gclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XP2 latp gclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XP3 left gclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XP4 right gclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* buffer the latch outputs
* Two inverters isolate latn and latp from the SR latch, whose gate load depends on its
* state and otherwise gives the comparator a hysteresis above 5 mV.
XD1N latnb latn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD1P latnb latn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XD2N latpb latp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2P latpb latp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XD3N setb latnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XD3P setb latnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XD4N resetb latpb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XD4P resetb latpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* SR latch, set low gives out high
* The third input of the reset gate forces out low while tm is low.
XS1P q setb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XS2P q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XS1N q setb s1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XS2N s1 qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XR1P qb resetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XR2P qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XR3P qb tm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XR1N qb resetb r1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XR2N r1 q r2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XR3N r2 tm vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* output buffer
XB1N out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XB1P out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends
