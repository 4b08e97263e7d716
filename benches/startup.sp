haygm start-up on slow and fast supply ramps and from zero bias current
.include ../cells/haygm.spice
.include fixture.inc

* supply ramp, then mid code; with hold = 1 the bias core is held at zero current until trel,
* which the release case sets to its start time (the default only keeps the hold's PWL times rising)
.param ramp=100n hold=0 trel=1u
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 vdd 0
Vtm tm 0 0

* hold the bias core at zero current: 10 mS from nbias to ground and from pbias to the supply,
* fading out over 10 ns at trel, so that the supply is up and steady when the core is let go.
* The hold is a conductance rather than .ic, because the operating point of the core at zero
* current does not converge at ss once the start-up device is gone; here the run starts from
* the supply at zero, which always converges.
Vhold hold 0 pwl(0 {hold} {trel} {hold} {trel+10n} 0)
Bholdn xdut.nbias 0 i = v(hold) * v(xdut.nbias) * 10m
Bholdp xdut.pbias vdd i = v(hold) * (v(xdut.pbias) - v(vdd)) * 10m

* input from a stage that is already up, through 1 kOhm a side
Vcm cm 0 0.85
Rsp cm inp 1k
Rsn cm inn 1k

* clock pin held low by its buffer, whose supply is ramped alike but kept apart from the filter's current
* In normal mode the clock reaches only the comparator's gate, which tm holds shut. A running
* 100 MHz clock moved settle_us by under 0.006 us at tt, ss and ff and made the run about 25 times
* slower, because every clock edge is a breakpoint (design note Test-mode run time).
Vddc vddc 0 pwl(0 0 {ramp} {vdd})
Vclk clks 0 0
XCLK clks clk vddc 0 haygm_clock_buffer

XDUT inp inn outp outn clk tm t0 t1 t2 t3 t4 cmp vdd 0 haygm
XNEXT outp outn 0 haygm_next_stage

.control
* run a fast ramp and a slow ramp for 20 us after the ramp, then a release from zero current for 10 us
* The fast ramp's final supply current is the operating point that every case must reach.
foreach ramp_us 0.1 10 0
  if $ramp_us eq 0
    alterparam hold = 1
    alterparam ramp = 1e-7
    let start_s = 2e-6
    alterparam trel = $&start_s
    let stop_s = start_s + 10e-6
  else
    let start_s = $ramp_us * 1e-6
    alterparam hold = 0
    alterparam ramp = $&start_s
    let stop_s = start_s + 20e-6
  end
  reset
* A 5 ns step limit in place of 1 ns moves settle_us by 0.003 us or less at ss and takes a fifth of the time.
  tran 5n $&stop_s

* average the last 2 us
  let out_cm = (v(outp) + v(outn)) / 2
  let x_cm = (v(xdut.xp) + v(xdut.xn)) / 2
  let supply_ua = -i(vdd) * 1e6
  let from_s = stop_s - 2e-6
  meas tran out_cm_final avg out_cm from=$&from_s to=$&stop_s
  meas tran x_cm_final avg x_cm from=$&from_s to=$&stop_s
  meas tran supply_final avg supply_ua from=$&from_s to=$&stop_s
  meas tran vbn_final avg v(xdut.vbn) from=$&from_s to=$&stop_s

* find the last time each node is outside its band
* A node that never leaves its band gives 0, where a crossing measure would fail.
  let out_cm_late = time * (abs(out_cm - out_cm_final) gt 5m)
  let x_cm_late = time * (abs(x_cm - x_cm_final) gt 5m)
  let vbn_late = time * (abs(v(xdut.vbn) - vbn_final) gt 2m)
  let t_last = max(vecmax(out_cm_late), max(vecmax(x_cm_late), vecmax(vbn_late)))
  let settle_us = (t_last - start_s) * 1e6
  echo "start $ramp_us us: last 5 mV or 2 mV excursion at $&settle_us us after the start"
* A slow ramp can settle before it ends, which counts as no wait after the ramp.
  if settle_us lt 0
    let settle_us = 0
  end

* check the final supply current against the fast ramp's
* Keep the reference as a variable because vectors stay behind in the plot of their run.
  if $ramp_us eq 0.1
    set supply_op = "$&supply_final"
  end
  let supply_dev_pct = (supply_final / $supply_op - 1) * 100
  if abs(supply_dev_pct) gt 10
    let settle_us = (stop_s - start_s) * 1e6
    echo "start $ramp_us us: supply $&supply_final uA is $&supply_dev_pct % from $supply_op uA, not started"
  end
  if $ramp_us eq 0
    meas tran supply_release find supply_ua at=$&start_s
* At release the hold still carries what the start-up device feeds from pbias into nbias.
    echo "start from zero current: supply $&supply_release uA at release, $&supply_final uA at the end"
  end

  echo "settle_us = $&settle_us"
  echo "start $ramp_us us: supply $&supply_final uA"
  echo "start $ramp_us us: output common mode $&out_cm_final V"
end
.endc
.end
