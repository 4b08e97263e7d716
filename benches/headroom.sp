haygm output common mode and saturation margins
.include $ROOT/cells/haygm.spice
.include $ROOT/benches/fixture.inc

* Tighten reltol because the operating point at ff, -40 C, code 31 with the input at its
* low peak otherwise stops with 'timestep too small', while a supply ramp settles normally.
.option reltol=1e-4

* supply and trim code
.param code=31 vid=0
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vtm tm 0 0

* dc input through 1 kOhm a side, 0.1 V differential puts the outputs at the 200 mVpp peaks
Vcm cm 0 0.85
Esp sp cm drive 0 0.5
Esn sn cm drive 0 -0.5
Vdrive drive 0 {vid}
Rsp sp inp 1k
Rsn sn inn 1k
Vclk clk 0 0

XDUT inp inn outp outn clk tm t0 t1 t2 t3 t4 cmp vdd 0 haygm
XNEXT outp outn 0 haygm_next_stage

.control
* output common modes at codes 0, 16 and 31
foreach code 0 16 31
  alterparam code = $code
  alterparam vid = 0
  reset
  op
  let x_err = ((v(xdut.xp) + v(xdut.xn)) / 2 - 0.85) * 1e3
  let y_err = ((v(outp) + v(outn)) / 2 - 0.85) * 1e3
  echo "cm_err_mv = $&x_err"
  echo "cm_err_mv = $&y_err"
  echo "x_cm_err_mv_at_code $code = $&x_err"
  echo "y_cm_err_mv_at_code $code = $&y_err"
end

* margins at code 31 with the outputs at both peaks
set least = 1000
alterparam code = 31
foreach vid 0.1 -0.1
  alterparam vid = $vid
  reset
  op
  let least_mv = $least
  * xg1
  let xg1_tail1 = v(xdut.xg1.s1) - @n.xdut.xg1.xt1.nsg13_lv_nmos[vdss]
  let xg1_tail2 = v(xdut.xg1.s2) - @n.xdut.xg1.xt2.nsg13_lv_nmos[vdss]
  let xg1_loadp = v(vdd) - v(xdut.xp) - abs(@n.xdut.xg1.xlp.nsg13_lv_pmos[vdss])
  let xg1_loadn = v(vdd) - v(xdut.xn) - abs(@n.xdut.xg1.xln.nsg13_lv_pmos[vdss])
  let xg1_cmcp = v(vdd) - v(xdut.xp) - abs(@n.xdut.xg1.xcp.nsg13_lv_pmos[vdss])
  let xg1_cmcn = v(vdd) - v(xdut.xn) - abs(@n.xdut.xg1.xcn.nsg13_lv_pmos[vdss])
  * xg2
  let xg2_tail1 = v(xdut.xg2.s1) - @n.xdut.xg2.xt1.nsg13_lv_nmos[vdss]
  let xg2_tail2 = v(xdut.xg2.s2) - @n.xdut.xg2.xt2.nsg13_lv_nmos[vdss]
  let xg2_loadp = v(vdd) - v(outp) - abs(@n.xdut.xg2.xlp.nsg13_lv_pmos[vdss])
  let xg2_loadn = v(vdd) - v(outn) - abs(@n.xdut.xg2.xln.nsg13_lv_pmos[vdss])
  let xg2_cmcp = v(vdd) - v(outp) - abs(@n.xdut.xg2.xcp.nsg13_lv_pmos[vdss])
  let xg2_cmcn = v(vdd) - v(outn) - abs(@n.xdut.xg2.xcn.nsg13_lv_pmos[vdss])
  * xg3
  let xg3_tail1 = v(xdut.xg3.s1) - @n.xdut.xg3.xt1.nsg13_lv_nmos[vdss]
  let xg3_tail2 = v(xdut.xg3.s2) - @n.xdut.xg3.xt2.nsg13_lv_nmos[vdss]
  let xg3_loadp = v(vdd) - v(xdut.xp) - abs(@n.xdut.xg3.xlp.nsg13_lv_pmos[vdss])
  let xg3_loadn = v(vdd) - v(xdut.xn) - abs(@n.xdut.xg3.xln.nsg13_lv_pmos[vdss])
  let xg3_cmcp = v(vdd) - v(xdut.xp) - abs(@n.xdut.xg3.xcp.nsg13_lv_pmos[vdss])
  let xg3_cmcn = v(vdd) - v(xdut.xn) - abs(@n.xdut.xg3.xcn.nsg13_lv_pmos[vdss])
  * xg4
  let xg4_tail1 = v(xdut.xg4.s1) - @n.xdut.xg4.xt1.nsg13_lv_nmos[vdss]
  let xg4_tail2 = v(xdut.xg4.s2) - @n.xdut.xg4.xt2.nsg13_lv_nmos[vdss]
  let xg4_loadp = v(vdd) - v(xdut.xp) - abs(@n.xdut.xg4.xlp.nsg13_lv_pmos[vdss])
  let xg4_loadn = v(vdd) - v(xdut.xn) - abs(@n.xdut.xg4.xln.nsg13_lv_pmos[vdss])
  let xg4_cmcp = v(vdd) - v(xdut.xp) - abs(@n.xdut.xg4.xcp.nsg13_lv_pmos[vdss])
  let xg4_cmcn = v(vdd) - v(xdut.xn) - abs(@n.xdut.xg4.xcn.nsg13_lv_pmos[vdss])

  * least margin so far
  foreach device xg1_tail1 xg1_tail2 xg1_loadp xg1_loadn xg1_cmcp xg1_cmcn
    let device_mv = 1e3 * $device
    echo "margin of $device = $&device_mv"
    if device_mv lt least_mv
      let least_mv = device_mv
    end
  end
  foreach device xg2_tail1 xg2_tail2 xg2_loadp xg2_loadn xg2_cmcp xg2_cmcn
    let device_mv = 1e3 * $device
    echo "margin of $device = $&device_mv"
    if device_mv lt least_mv
      let least_mv = device_mv
    end
  end
  foreach device xg3_tail1 xg3_tail2 xg3_loadp xg3_loadn xg3_cmcp xg3_cmcn
    let device_mv = 1e3 * $device
    echo "margin of $device = $&device_mv"
    if device_mv lt least_mv
      let least_mv = device_mv
    end
  end
  foreach device xg4_tail1 xg4_tail2 xg4_loadp xg4_loadn xg4_cmcp xg4_cmcn
    let device_mv = 1e3 * $device
    echo "margin of $device = $&device_mv"
    if device_mv lt least_mv
      let least_mv = device_mv
    end
  end
  set least = $&least_mv
end
echo "sat_margin_mv = $least"
.endc
.end
