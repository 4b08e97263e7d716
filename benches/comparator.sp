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
* (drive is the half difference; the least-input run below sets it to 0)
.param drive=2.5m least=0
Vinp inps rampp PWL(0 {0.85+drive} 20n {0.85+drive} 20.1n {0.85-drive} 40n {0.85-drive} 40.1n {0.85+drive} 60n {0.85+drive} 60.1n {0.85-drive} 120n {0.85-drive} 120.1n 0.85)
Vinn inns rampn PWL(0 {0.85-drive} 20n {0.85-drive} 20.1n {0.85+drive} 40n {0.85+drive} 40.1n {0.85-drive} 60n {0.85-drive} 60.1n {0.85+drive} 120n {0.85+drive} 120.1n 0.85)
Rinp inps inp 1k
Rinn inns inn 1k

* ramp the difference from -30 to +30 mV and back, 0.2 mV a clock period
Vrampp rampp leastp PWL(0 0 130n 0 130.1n -15m 150n -15m 3.15u 15m 6.15u -15m)
Vrampn rampn leastn PWL(0 0 130n 0 130.1n 15m 150n 15m 3.15u -15m 6.15u 15m)

* a constant difference for the least-input run, 0 V in the other runs
Vleastp leastp 0 {least/2}
Vleastn leastn 0 {-least/2}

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

* Latch settling from the least input. X crosses the comparator's threshold at about 5 mV/ns in test
* mode (150 mVpp at 10 MHz), 47 mV a clock period, so in a count window of about 200 crossings one
* sample falls within 0.1 mV of the threshold. Hold the input 0.1 mV beyond each flip point, where the
* latch starts from the least input that a count window is expected to give it, and time each
* evaluation from the clock edge to the latch outputs being half the supply apart. The failsafe
* value is a whole clock period, which misses the limit of half a period.
let least_up = vid_up + 0.1m
let least_down = vid_down - 0.1m
set vleast_up = "$&least_up"
set vleast_down = "$&least_down"
alterparam drive = 0
alterparam least = $vleast_up
reset
tran 5p 40n
let t_latch_up_ns = 10
let split = abs(v(x1.latn) - v(x1.latp))
meas tran edge_up when v(clk)=$threshold rise=3
meas tran split_up when split=$threshold rise=1 td=edge_up
let t_latch_up_ns = (split_up - edge_up) * 1e9
set t_up = "$&t_latch_up_ns"
alterparam least = $vleast_down
reset
tran 5p 40n
let t_latch_up_ns = $t_up
let t_latch_down_ns = 10
let split = abs(v(x1.latn) - v(x1.latp))
meas tran edge_down when v(clk)=$threshold rise=3
meas tran split_down when split=$threshold rise=1 td=edge_down
let t_latch_down_ns = (split_down - edge_down) * 1e9
let t_latch_ns = t_latch_up_ns
if t_latch_down_ns > t_latch_up_ns
  let t_latch_ns = t_latch_down_ns
end
echo "t_latch_up_ns = $&t_latch_up_ns"
echo "t_latch_down_ns = $&t_latch_down_ns"
echo "t_latch_ns = $&t_latch_ns"
.endc
.end
