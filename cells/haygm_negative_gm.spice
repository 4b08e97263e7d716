* Test-mode negative conductance

.subckt haygm_negative_gm xp xn tm vbn vbp vdd vss
* local tm inverter
XMI1 tmb tm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI2 tmb tm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* cross-coupled pair
XMX1 xp xn sx vss sg13_lv_nmos w=2u l=0.5u ng=1     ; weak inversion at 1.7 uA, so the pair limits at a small swing
XMX2 xn xp sx vss sg13_lv_nmos w=2u l=0.5u ng=1

* tail, three bias units in series
* A series stack of units carries about a third of a unit current and still tracks the code and temperature.
XMT1 sx tm t1 vss sg13_lv_nmos w=1u l=0.13u ng=1    ; enable switch
XMT2 t1 vbn t2 vss sg13_lv_nmos w=4u l=2u ng=2
XMT3 t2 vbn t3 vss sg13_lv_nmos w=4u l=2u ng=2
XMT4 t3 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2

* matched PMOS sources, six units in series each for half the tail
XMP1 xp tmb p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; enable switch
XMP2 p1 vbp p2 vdd sg13_lv_pmos w=16u l=2u ng=2
XMP3 p2 vbp p3 vdd sg13_lv_pmos w=16u l=2u ng=2
XMP4 p3 vbp p4 vdd sg13_lv_pmos w=16u l=2u ng=2
XMP5 p4 vbp p5 vdd sg13_lv_pmos w=16u l=2u ng=2
XMP6 p5 vbp p6 vdd sg13_lv_pmos w=16u l=2u ng=2
XMP7 p6 vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
XMQ1 xn tmb q1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMQ2 q1 vbp q2 vdd sg13_lv_pmos w=16u l=2u ng=2
XMQ3 q2 vbp q3 vdd sg13_lv_pmos w=16u l=2u ng=2
XMQ4 q3 vbp q4 vdd sg13_lv_pmos w=16u l=2u ng=2
XMQ5 q4 vbp q5 vdd sg13_lv_pmos w=16u l=2u ng=2
XMQ6 q5 vbp q6 vdd sg13_lv_pmos w=16u l=2u ng=2
XMQ7 q6 vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2

* start-up kick
* tm and tmb step in opposite directions, so the two equal caps put a differential
* charge on X at the tm edge while keeping both sides loaded alike.
XCK1 tm xp cap_cmim w=7u l=7u                       ; about 75 fF, a few tens of mV on C1
XCK2 tmb xn cap_cmim w=7u l=7u
.ends
