* Damping cell input switch

.subckt haygm_test_switch xp xn vref g4p g4n tm tmb vdd vss
* normal mode, X to G4
XMA1 xp tm g4p vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; PMOS carries the 0.85 V level, NMOS is nearly off there
XMA2 xp tmb g4p vss sg13_lv_nmos w=1u l=0.13u ng=1
XMB1 xn tm g4n vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMB2 xn tmb g4n vss sg13_lv_nmos w=1u l=0.13u ng=1

* test mode, vref to G4
XMC1 vref tmb g4p vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMC2 vref tm g4p vss sg13_lv_nmos w=1u l=0.13u ng=1
XMD1 vref tmb g4n vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMD2 vref tm g4n vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
