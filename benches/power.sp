haygm supply power at mid code
.include ../cells/haygm.spice
.include fixture.inc

* supply and mid code
Vdd vdd 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}
Vtm tm 0 0

* quiet input through 1 kOhm a side at 0.85 V common mode
Vcm cm 0 0.85
Rsp cm inp 1k
Rsn cm inn 1k

* clock through a buffer, on its own supply so only the filter is counted
Vddc vddc 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
XCLK clks clk vddc 0 haygm_clock_buffer

XDUT inp inn outp outn clk tm t0 t1 t2 t3 t4 cmp vdd 0 haygm
XNEXT outp outn 0 haygm_next_stage

.control
* settle, then average the supply current over whole clock periods
tran 0.1n 3u 1u
meas tran idd_avg avg i(Vdd) from=2u to=3u
meas tran vsupply avg v(vdd) from=2u to=3u
let power_mw = -idd_avg * vsupply * 1e3
let supply_ua = -idd_avg * 1e6
echo "power_mw = $&power_mw"
echo "supply_ua = $&supply_ua"
.endc
.end
