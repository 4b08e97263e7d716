* Trim current DAC

.subckt haygm_trim_dac t0 t1 t2 t3 t4 pbias vref vbn vbp vdd vss
* bit inverters
XI0N t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI0P t0b t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI1N t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1P t1b t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI2N t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P t2b t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI3N t3b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI3P t3b t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XI4N t4b t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XI4P t4b t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* fixed part, 6 units
XUF dfix pbias vdd vdd sg13_lv_pmos w=3u l=2u ng=6   ; units of Iref/22 = 0.455 uA at mid code, a = 6 so ss still trims to 10 MHz
XSF dfix vss vbn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=6    ; always on, gives the fixed units the same drain drop as the switched ones

* bit 0, 1 unit
XU0 d0 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* bit 1, 2 units
XU1 d1 pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=2

* bit 2, 4 units
XU2 d2 pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=4

* bit 3, 8 units
XU3 d3 pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=8

* bit 4, 16 units
XU4 d4 pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=16

* steering switches, sized per unit so every unit sees the same drop
XS0O d0 t0b vbn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XS0D d0 t0 vss vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XS1O d1 t1b vbn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2
XS1D d1 t1 vss vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2
XS2O d2 t2b vbn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4
XS2D d2 t2 vss vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4
XS3O d3 t3b vbn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8
XS3D d3 t3 vss vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8
XS4O d4 t4b vbn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=16
XS4D d4 t4 vss vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=16

* NMOS bias unit
XMN vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2     ; 1.25 uA/sq, keeps the tails' vdss near 0.18 V at ss, 105 C, code 31

* PMOS bias, four units fed by four NMOS units
* Four units give vbp the gm to charge the fixed loads' gates within the start-up time.
* The cascode copies the OTA input pair (both devices) at vref, so these units see the tails' VDS
* and the fixed loads match the tails over supply and corner.
XMNP dp vbn vss vss sg13_lv_nmos w=32u l=1u ng=8
XMNC vbp vref dpc vss sg13_lv_nmos w=56u l=0.8u ng=2  ; four sevenths of the OTA input pair at four units
XMNB dpc vref dp vss sg13_lv_nmos w=4.56u l=0.5u ng=2
XMP vbp vbp vdd vdd sg13_lv_pmos w=416u l=5u ng=52  ; four units of the OTA fixed load
.ends
