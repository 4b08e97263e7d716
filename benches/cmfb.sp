haygm CMFB loop gain, both loops and both modes
.include $ROOT/cells/haygm.spice
.include $ROOT/benches/fixture.inc

* supply and mid code
Vdd vdd 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}
Vtm tm 0 {vdd*tm_level}
.param tm_level=0

* input through 1 kOhm a side at 0.85 V common mode
Vcm cm 0 0.85
Rsp cm inp 1k
Rsn cm inn 1k
Vclk clk 0 0

* filter wired as the haygm top level, with each CMFB output broken at cmc
* A voltage and a current probe sit at each break, for the two-injection loop gain.
XRS1 inp vref 0 rppd w=0.5u l=192u b=0
XRS2 inn vref 0 rppd w=0.5u l=192u b=0
XBIAS pbias nbias vdd 0 haygm_bias
XDAC t0 t1 t2 t3 t4 pbias vref vbn vbp vdd 0 haygm_trim_dac
XG1 inp inn xp xn vbn vbp cmcx vdd 0 haygm_ota
XG2 xp xn outp outn vbn vbp cmcy vdd 0 haygm_ota
XG3 outn outp xp xn vbn vbp cmcx vdd 0 haygm_ota
XG4 g4n g4p xp xn vbn vbp cmcx vdd 0 haygm_ota
XCMX xp xn vref cmcx_amp vbn vdd 0 haygm_cmfb
XCMY outp outn vref cmcy_amp vbn vdd 0 haygm_cmfb
XC1A xp xn cap_cmim w=28.98u l=28.98u
XC1B xn xp cap_cmim w=28.98u l=28.98u
XC2A outp outn cap_cmim w=33.37u l=33.37u
XC2B outn outp cap_cmim w=33.37u l=33.37u
CWXP xp 0 30f
CWXN xn 0 30f
CWYP outp 0 30f
CWYN outn 0 30f
XMI1 tmb tm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI2 tmb tm 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XSW xp xn vref g4p g4n tm tmb vdd 0 haygm_test_switch
XNGM xp xn tm vbn vbp vdd 0 haygm_negative_gm
XCMP xp xn clk tm cmp vdd 0 haygm_comparator
XNEXT outp outn 0 haygm_next_stage

* break probes
Vinjx cmcx cmcx_amp dc 0 ac 0
Iinjx 0 cmcx dc 0 ac 0
Vinjy cmcy cmcy_amp dc 0 ac 0
Iinjy 0 cmcy dc 0 ac 0

.control
* combine voltage and current injection at each break into the loop gain
foreach mode 0 1
  alterparam tm_level = $mode
  reset
  foreach loop x y
    alter vinj$loop acmag = 1
    alter iinj$loop acmag = 0
    ac dec 20 1k 2g
    let tv = -v(cmc$loop\_amp) / v(cmc$loop)
    set vplot = $curplot
    alter vinj$loop acmag = 0
    alter iinj$loop acmag = 1
    ac dec 20 1k 2g
    let iab = -i(vinj$loop)
    let ti = -iab / (iab + 1)
    let tv = $vplot.tv
    let loop_gain = (tv * ti - 1) / (tv + ti + 2)
    let gain_db = db(loop_gain)
    let phase_deg = 180 / pi * cph(loop_gain)
    meas ac dc_loop_db find gain_db at=1k
    meas ac f_unity when gain_db=0 fall=1
    meas ac phase_unity find phase_deg when gain_db=0 fall=1
    let pm_deg = 180 + phase_unity
    let f_unity_mhz = f_unity / 1e6
    echo "pm_deg = $&pm_deg"
    echo "loop_$loop\_mode_$mode\_dc_gain_db = $&dc_loop_db"
    echo "loop_$loop\_mode_$mode\_f_unity_mhz = $&f_unity_mhz"
    alter iinj$loop acmag = 0
  end
end
.endc
.end
