* Test-mode negative conductance with amplitude loop

.subckt haygm_negative_gm xp xn tm vbn vbp vdd vss
* local tm inverter
XMI1 tmb tm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI2 tmb tm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* cross-coupled pair
XMX1 xp xn sx vss sg13_lv_nmos w=16u l=0.5u ng=4    ; weak inversion at 1 to 3 uA a side, most gm for the tail current
XMX2 xn xp sx vss sg13_lv_nmos w=16u l=0.5u ng=4

* tail, set by the amplitude loop
* vc rests near vdd while tm is low, so the pair starts from its greatest tail and the loop
* then brings the tail down to what holds the swing at X.
XMT1 sx tm t1 vss sg13_lv_nmos w=4u l=0.13u ng=1    ; enable switch
XMT2 t1 vc t2 vss sg13_lv_nmos w=64u l=1u ng=8       ; wide, so its VGS stays well below vc and XRT sets the current
XRT t2 vss vss rppd w=0.5u l=165u b=0                ; about 85 kOhm: 7.3 uA at ff, 1.08 V, 27 C, a start-up margin of 2.4

* matched PMOS sources, a share of the tail each
XMP1 xp tmb p1 vdd sg13_lv_pmos w=4u l=0.13u ng=1   ; enable switch
XMP2 p1 vbp vdd vdd sg13_lv_pmos w=13u l=5u ng=2    ; an eighth of the load unit; the CMFB takes up the rest of the regulated tail
XMQ1 xn tmb q1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMQ2 q1 vbp vdd vdd sg13_lv_pmos w=13u l=5u ng=2

* detector bias
XMPB vcas vbp vdd vdd sg13_lv_pmos w=6u l=5u ng=1    ; about 0.6 uA at tt
XMCB vcas vcas vb vss sg13_lv_nmos w=1u l=8u ng=1    ; long and narrow, so vcas holds the rectifier drains 0.17 V above vb
XMB vb vb vss vss sg13_lv_nmos w=16u l=1u ng=1       ; weak inversion, the rectifier's gate bias

* rectifier on X
* The gates see X through the coupling capacitors, so the rectifier needs no copy of X's common mode.
XCDP xp gp cap_cmim w=14u l=14u                      ; about 0.3 pF, 0.83 of X's swing reaches the gates
XCDN xn gn cap_cmim w=14u l=14u
XRDP gp vdd vb vss sg13_lv_nmos w=0.15u l=20u ng=1   ; long, so the coupling corner stays far below f0
XRDN gn vdd vb vss sg13_lv_nmos w=0.15u l=20u ng=1
XMD1 dd gp vss vss sg13_lv_nmos w=16u l=1u ng=1      ; its current grows as I0 of the gate swing over n kT/q
XMD2 dd gn vss vss sg13_lv_nmos w=16u l=1u ng=1
XMC vc vcas dd vss sg13_lv_nmos w=16u l=1u ng=1      ; cascode, holds the rectifier drains at the replica's

* replica of the rectifier without signal
* Its gates sit above vb by a fixed fraction of VGS(XMCB). That offset falls with temperature while
* n kT/q rises, so the swing at which the rectifier matches the replica moves little from -40 to 105 C.
XRA vcas gr0 vss rhigh w=0.5u l=560u b=0             ; 1.5 MOhm
XRB gr0 vb vss rhigh w=0.5u l=22u b=0                ; 60 kOhm, about 14 mV above vb at tt, 27 C
XRRP gr1 vdd gr0 vss sg13_lv_nmos w=0.15u l=20u ng=1 ; same as XRDP, so their gate leakage drops alike
XRRN gr2 vdd gr0 vss sg13_lv_nmos w=0.15u l=20u ng=1
XMR1 dr gr1 vss vss sg13_lv_nmos w=16u l=1u ng=1     ; matches XMD1
XMR2 dr gr2 vss vss sg13_lv_nmos w=16u l=1u ng=1
XMCR pr vcas dr vss sg13_lv_nmos w=16u l=1u ng=1     ; matches XMC
XPR pr pr vdd vdd sg13_lv_pmos w=10u l=5u ng=1
XPRO vc pr vdd vdd sg13_lv_pmos w=8.2u l=5u ng=1     ; 0.82 of the replica current into vc, the loop's set point

* loop filter
* The zero of XRZ and XCI damps the loop at every trim point, and XCP keeps the rectifier's
* ripple at twice the oscillation off the tail.
XRZ vc ci vss rhigh w=0.5u l=257u b=0                ; 0.7 MOhm
XCI ci vss cap_cmim w=18u l=18u                      ; about 0.5 pF
XCP vc vss cap_cmim w=11u l=11u                      ; about 0.18 pF

* loop node floor
* The rectifier's current grows as an exponential of the swing, so the start's overshoot pulls vc far below
* its final level through XRZ and the swing then dips. XMF holds vc near the tail's threshold instead.
XMPF vfl vbp vdd vdd sg13_lv_pmos w=3u l=5u ng=1     ; about 0.3 uA at tt
XMFD vfl vfl nf vss sg13_lv_nmos w=4u l=1u ng=1      ; matches XMF
XMTD nf nf vss vss sg13_lv_nmos w=8u l=1u ng=1       ; an eighth of XMT2, so nf is XMT2's VGS near 2.4 uA
XMF vdd vfl vc vss sg13_lv_nmos w=4u l=1u ng=1       ; sources current into vc only below nf

* start-up kick
* tm and tmb step in opposite directions, so the two equal caps put a differential
* charge on X at the tm edge while keeping both sides loaded alike.
XCK1 tm xp cap_cmim w=7u l=7u                       ; about 75 fF, a few tens of mV on C1
XCK2 tmb xn cap_cmim w=7u l=7u
.ends
