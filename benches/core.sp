haygm core CMFB loop gain, one transconductor loaded as node Y
.include fixture.inc

* supply
Vdd vdd 0 {vdd}

* one transconductor with its CMFB, the CMFB output cut from the load gates
.subckt core_probe vdd cmc_amp cmc

* drive the inputs at the input common mode through 1 kOhm a side
Vcm cm 0 0.85
Rsp cm inp 1k
Rsn cm inn 1k

* sense the input common mode as the top level does
XRS1 inp vref 0 rppd w=0.5u l=192u b=0
XRS2 inn vref 0 rppd w=0.5u l=192u b=0

* bias from one unit diode each, as the next stage is biased
* The bias core and the DAC are not drawn, so the drawn core's bench leaves them out.
Ibn vdd vbn 10u
XMBN vbn vbn 0 0 sg13_lv_nmos w=8u l=1u ng=2
Ibp vbp 0 10u
XMBP vbp vbp vdd vdd sg13_lv_pmos w=104u l=5u ng=13

* integrator under test
XOTA inp inn yp yn vbn vbp cmc vdd 0 haygm_ota
XCM yp yn vref cmc_amp vbn vdd 0 haygm_cmfb

* load Y with C2 and the top level's wire estimate
XC2A yp yn cap_cmim w=30.99u l=30.99u
XC2B yn yp cap_cmim w=30.99u l=30.99u
CWYP yp 0 30f
CWYN yn 0 30f

* add the inputs of G3, whose outputs sit on X at the common mode
* Its cmc gate goes to vbp, a static node, because only its input capacitance matters here.
XG3 yn yp g3p g3n vbn vbp vbp vdd 0 haygm_ota
Vg3p g3p 0 0.85
Vg3n g3n 0 0.85

* load the outputs with the next stage
XNEXT yp yn vbn vbp vref vdd 0 haygm_next_load
.ends

* place one copy for the voltage and one for the current injection
XV vdd v_a v_b core_probe
Vv v_b v_a dc 0 ac 1
XI vdd i_a i_b core_probe
Vi i_b i_a dc 0
Ii 0 i_b dc 0 ac 1

.control
* combine voltage and current injection into the loop gain
* Tv = -v(A)/v(B) with A the amplifier side, Ti = -i(A to B)/(i(A to B) + i injected)
ac dec 20 1k 2g
let tv = -v(v_a) / v(v_b)
let ti = i(vi) / (1 - i(vi))
let tl = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(tl)
let phase_deg = 180 / pi * cph(tl)

* read the margin at unity gain
meas ac dc_db find gain_db at=1k
meas ac unity when gain_db=0 fall=1
meas ac phase find phase_deg when gain_db=0 fall=1
let pm = 180 + phase
let unity_mhz = unity / 1e6
echo "pm_deg = $&pm"
echo "core loop: dc gain $&dc_db dB, unity $&unity_mhz MHz, margin $&pm deg"
.endc
.end
