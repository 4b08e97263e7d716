Comparator decision delay and function
.option num_threads=1
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* buffer the 100 MHz clock
Vclk clksrc 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
XC1N clkmid clksrc 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XC1P clkmid clksrc vbuf vbuf sg13_lv_pmos w=2u l=0.13u ng=1
XC2N clk clkmid 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XC2P clk clkmid vbuf vbuf sg13_lv_pmos w=4u l=0.13u ng=1

* drive +/-5 mV about 0.85 V through 1 kOhm a side, sign flips every 20 ns, 0 V after 120 ns
Vinp inps rampp PWL(0 0.8525 20n 0.8525 20.1n 0.8475 40n 0.8475 40.1n 0.8525 60n 0.8525 60.1n 0.8475 120n 0.8475 120.1n 0.85)
Vinn inns rampn PWL(0 0.8475 20n 0.8475 20.1n 0.8525 40n 0.8525 40.1n 0.8475 60n 0.8475 60.1n 0.8525 120n 0.8525 120.1n 0.85)
Rinp inps inp 1k
Rinn inns inn 1k

* ramp the difference from -30 to +30 mV and back, 0.2 mV a clock period
Vrampp rampp 0 PWL(0 0 130n 0 130.1n -15m 150n -15m 3.15u 15m 6.15u -15m)
Vrampn rampn 0 PWL(0 0 130n 0 130.1n 15m 150n 15m 3.15u -15m 6.15u 15m)

* hold tm high, drop it at 82 ns, raise it again at 125 ns for the ramp
Vtm tms 0 PWL(0 {vdd} 82n {vdd} 82.1n 0 125n 0 125.1n {vdd})
Rtm tms tm 1k

X1 inp inn clk tm out vdd 0 haygm_comparator

* load the output with one inverter
XLN outb out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XLP outb out vbuf vbuf sg13_lv_pmos w=2u l=0.13u ng=1
Cout out 0 5f

.control
save v(clk) v(out) v(inp) v(inn) v(inps) v(inns) v(tm) i(Vdd) v(vdd)
tran 5p 120n
meas tran vsupply find v(vdd) at=1n
let half = vsupply/2

* time the falling and the rising decision
* Start both decision times at 0, which a sample whose offset exceeds the 5 mV drive leaves in place.
let out_fall = 0
let out_rise = 0
meas tran clk_fall_edge when v(clk)=$&half rise=1 td=20n
meas tran out_fall when v(out)=$&half fall=1 td=20n
meas tran clk_rise_edge when v(clk)=$&half rise=1 td=40n
meas tran out_rise when v(out)=$&half rise=1 td=40n
let delay_fall_ns = (out_fall - clk_fall_edge)*1e9
let delay_rise_ns = (out_rise - clk_rise_edge)*1e9
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
let t_decide_ns = delay_fall_ns
if delay_rise_ns > delay_fall_ns
  let t_decide_ns = delay_rise_ns
end
echo "t_decide_ns = $&t_decide_ns"

* check that out follows the sign before each flip
meas tran out_a find v(out) at=19.5n
meas tran out_b find v(out) at=39.5n
meas tran out_c find v(out) at=59.5n
meas tran out_d find v(out) at=79.5n
let functional_ok = (out_a gt half) * (out_b lt half) * (out_c gt half) * (out_d lt half)
echo "functional_ok = $&functional_ok"

* read idle current and output level with tm low
meas tran idle_current avg i(Vdd) from=90n to=120n
meas tran out_idle find v(out) at=119n
let cmp_idle_ua = -idle_current*1e6
echo "cmp_idle_ua = $&cmp_idle_ua"
echo "out_tm_low_v = $&out_idle"

* ramp the input slowly and read where the decision flips each way
* The mean of the two flips is the offset, their difference the hysteresis.
set threshold = "$&half"
tran 1n 6.2u
let vid = v(inps) - v(inns)
meas tran t_up when v(out)=$threshold rise=1 td=150n
meas tran t_down when v(out)=$threshold fall=1 td=3.15u
meas tran vid_up find vid at=t_up
meas tran vid_down find vid at=t_down
let offset_mv = (vid_up + vid_down) / 2 * 1e3
let hysteresis_mv = (vid_up - vid_down) * 1e3
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
