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


* filter wired as the haygm top level, with each CMFB output broken at cmc
* The four break nodes are ports, so the probes sit outside and four copies can carry
* the voltage and current injections of both loops in one ac run.
.subckt cmfb_probe_filter vdd tm t0 t1 t2 t3 t4 cmcx_amp cmcx cmcy_amp cmcy
Vcm cm 0 0.85
Rsp cm inp 1k
Rsn cm inn 1k
Vclk clk 0 0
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
XC1A xp xn cap_cmim w=28.81u l=28.81u
XC1B xn xp cap_cmim w=28.81u l=28.81u
XC2A outp outn cap_cmim w=33.17u l=33.17u
XC2B outn outp cap_cmim w=33.17u l=33.17u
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
.ends

* one copy for each injection
XVX vdd tm t0 t1 t2 t3 t4 vx_ax vx_bx vx_ay vx_by cmfb_probe_filter
Vvx vx_bx vx_ax dc 0 ac 1
Vvx_y vx_by vx_ay dc 0
XIX vdd tm t0 t1 t2 t3 t4 ix_ax ix_bx ix_ay ix_by cmfb_probe_filter
Vix ix_bx ix_ax dc 0
Iix 0 ix_bx dc 0 ac 1
Vix_y ix_by ix_ay dc 0
XVY vdd tm t0 t1 t2 t3 t4 vy_ax vy_bx vy_ay vy_by cmfb_probe_filter
Vvy vy_by vy_ay dc 0 ac 1
Vvy_x vy_bx vy_ax dc 0
XIY vdd tm t0 t1 t2 t3 t4 iy_ax iy_bx iy_ay iy_by cmfb_probe_filter
Viy iy_by iy_ay dc 0
Iiy 0 iy_by dc 0 ac 1
Viy_x iy_bx iy_ax dc 0

.control
* combine voltage and current injection at each break into the loop gain
* Tv = -v(A)/v(B) with A the amplifier side, Ti = -i(A to B)/(i(A to B) + i injected)
foreach mode 0 1
  alterparam tm_level = $mode
  reset
  ac dec 20 1k 2g
  let tvx = -v(vx_ax) / v(vx_bx)
  let tix = i(vix) / (1 - i(vix))
  let tx = (tvx * tix - 1) / (tvx + tix + 2)
  let tvy = -v(vy_ay) / v(vy_by)
  let tiy = i(viy) / (1 - i(viy))
  let ty = (tvy * tiy - 1) / (tvy + tiy + 2)
  let gx_db = db(tx)
  let gy_db = db(ty)
  let px_deg = 180 / pi * cph(tx)
  let py_deg = 180 / pi * cph(ty)
  meas ac x_dc_db find gx_db at=1k
  meas ac y_dc_db find gy_db at=1k
  meas ac x_unity when gx_db=0 fall=1
  meas ac y_unity when gy_db=0 fall=1
  meas ac x_phase find px_deg when gx_db=0 fall=1
  meas ac y_phase find py_deg when gy_db=0 fall=1
  let pm_x = 180 + x_phase
  let pm_y = 180 + y_phase
  let fx_mhz = x_unity / 1e6
  let fy_mhz = y_unity / 1e6
  echo "pm_deg = $&pm_x"
  echo "pm_deg = $&pm_y"
  echo "mode $mode loop x: dc gain $&x_dc_db dB, unity $&fx_mhz MHz, margin $&pm_x deg"
  echo "mode $mode loop y: dc gain $&y_dc_db dB, unity $&fy_mhz MHz, margin $&pm_y deg"
end
.endc
.end
