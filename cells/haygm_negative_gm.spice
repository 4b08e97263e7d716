* Test-mode negative conductance

.subckt haygm_negative_gm xp xn tm vbn vbp vdd vss
* local tm inverter
XMI1 tmb tm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI2 tmb tm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* cross-coupled pair
XMX1 xp xn sx vss sg13_lv_nmos w=16u l=0.5u ng=4    ; weak inversion at 10 uA, most gm for the tail current
XMX2 xn xp sx vss sg13_lv_nmos w=16u l=0.5u ng=4

* tail, a quarter of a bias unit
* Its 2.5 uA limits the swing at X, and the pair's weak-inversion gm beats the
* losses of three cells at X, so the oscillation grows from the kick.
XMT1 sx tm t1 vss sg13_lv_nmos w=4u l=0.13u ng=1    ; enable switch
XMT2 t1 vbn vss vss sg13_lv_nmos w=2u l=1u ng=1      ; a quarter of a bias unit, the least tail that starts at ss, -40 C

* matched PMOS sources, half the tail each
XMP1 xp tmb p1 vdd sg13_lv_pmos w=4u l=0.13u ng=1   ; enable switch
XMP2 p1 vbp vdd vdd sg13_lv_pmos w=13u l=5u ng=2    ; an eighth of the load unit, half the tail
XMQ1 xn tmb q1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMQ2 q1 vbp vdd vdd sg13_lv_pmos w=13u l=5u ng=2

* start-up kick
* tm and tmb step in opposite directions, so the two equal caps put a differential
* charge on X at the tm edge while keeping both sides loaded alike.
XCK1 tm xp cap_cmim w=7u l=7u                       ; about 75 fF, a few tens of mV on C1
XCK2 tmb xn cap_cmim w=7u l=7u
.ends
