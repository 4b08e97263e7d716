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

* fixed part, 12 units
XUF01 dfix pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1     ; unit of the bias mirror, Iref/28 = 0.357 uA at mid code
XUF02 dfix pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XUF03 dfix pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XUF04 dfix pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XUF05 dfix pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XUF06 dfix pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XUF07 dfix pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XUF08 dfix pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XUF09 dfix pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XUF10 dfix pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XUF11 dfix pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XUF12 dfix pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XSF dfix vss vbn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=12    ; always on, gives the fixed units the same drain drop as the switched ones

* bit 0, 1 unit
XU0A d0 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* bit 1, 2 units
XU1A d1 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU1B d1 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* bit 2, 4 units
XU2A d2 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU2B d2 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU2C d2 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU2D d2 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* bit 3, 8 units
XU3A d3 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU3B d3 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU3C d3 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU3D d3 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU3E d3 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU3F d3 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU3G d3 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU3H d3 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* bit 4, 16 units
XU4A d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU4B d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU4C d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU4D d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU4E d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU4F d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU4G d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU4H d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU4I d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU4J d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU4K d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU4L d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU4M d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU4N d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU4O d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XU4P d4 pbias vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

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
XMN vbn vbn vss vss sg13_lv_nmos w=4u l=2u ng=2

* PMOS bias unit, fed by one NMOS unit
* The cascode copies the OTA input device at vref, so this unit sees the tails' VDS
* and the fixed loads match the tails over supply and corner.
XMNP dp vbn vss vss sg13_lv_nmos w=4u l=2u ng=2
XMNC vbp vref dp vss sg13_lv_nmos w=0.9u l=0.5u ng=1  ; one ninth of M1 for its VGS at one unit
XMP vbp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2
.ends
