haygm start-up on slow and fast supply ramps
.include $ROOT/cells/haygm.spice
.include $ROOT/benches/fixture.inc

* supply ramp, then mid code
.param ramp=100n
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 vdd 0
Vtm tm 0 0

* input from a stage that is already up, through 1 kOhm a side
Vcm cm 0 0.85
Rsp cm inp 1k
Rsn cm inn 1k

* clock through a buffer, its supply ramped alike but kept apart from the filter's current
Vddc vddc 0 pwl(0 0 {ramp} {vdd})
Vclk clks 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
XCLK clks clk vddc 0 haygm_clock_buffer

XDUT inp inn outp outn clk tm t0 t1 t2 t3 t4 cmp vdd 0 haygm
XNEXT outp outn 0 haygm_next_stage

.control
* run a fast and a slow ramp, each 20 us past the ramp
foreach ramp_us 0.1 10
  let ramp_s = $ramp_us * 1e-6
  alterparam ramp = $&ramp_s
  reset
  let stop_s = ramp_s + 20e-6
  tran 1n $&stop_s
  let out_cm = (v(outp) + v(outn)) / 2
  let x_cm = (v(xdut.xp) + v(xdut.xn)) / 2
  let supply_ua = -i(vdd) * 1e6
  let from_s = stop_s - 2e-6
  meas tran out_cm_final avg out_cm from=$&from_s to=$&stop_s
  meas tran x_cm_final avg x_cm from=$&from_s to=$&stop_s
  meas tran supply_final avg supply_ua from=$&from_s to=$&stop_s
  let out_cm_err = abs(out_cm - out_cm_final)
  let x_cm_err = abs(x_cm - x_cm_final)
  meas tran vbn_final avg v(xdut.vbn) from=$&from_s to=$&stop_s
  let vbn_err = abs(v(xdut.vbn) - vbn_final)
  meas tran t_out when out_cm_err=5m cross=last
  meas tran t_x when x_cm_err=5m cross=last
  meas tran t_bias when vbn_err=2m cross=last
  let t_last = max(t_out, max(t_x, t_bias))
  let settle_us = (t_last - ramp_s) * 1e6
  echo "ramp of $ramp_us us: last 5 mV or 2 mV crossing at $&settle_us us after the ramp end"
* A slow ramp can settle before it ends, which counts as no wait after the ramp.
  if settle_us lt 0
    let settle_us = 0
  end
  echo "settle_us = $&settle_us"
  echo "ramp of $ramp_us us: supply $&supply_final uA"
  echo "ramp of $ramp_us us: output common mode $&out_cm_final V"
end
.endc
.end
