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

* drive +/-5 mV about 0.85 V through 1 kOhm a side, sign flips every 20 ns
Vinp inps 0 PWL(0 0.8525 20n 0.8525 20.1n 0.8475 40n 0.8475 40.1n 0.8525 60n 0.8525 60.1n 0.8475)
Vinn inns 0 PWL(0 0.8475 20n 0.8475 20.1n 0.8525 40n 0.8525 40.1n 0.8475 60n 0.8475 60.1n 0.8525)
Rinp inps inp 1k
Rinn inns inn 1k

* hold tm high, drop it at 82 ns
Vtm tms 0 PWL(0 {vdd} 82n {vdd} 82.1n 0)
Rtm tms tm 1k

X1 inp inn clk tm out vdd 0 haygm_comparator

* load the output with one inverter
XLN outb out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XLP outb out vbuf vbuf sg13_lv_pmos w=2u l=0.13u ng=1
Cout out 0 5f

.control
save v(clk) v(out) v(inp) v(inn) v(tm) i(Vdd) v(vdd)
tran 5p 120n
meas tran vsupply find v(vdd) at=1n
let half = vsupply/2

* time the falling and the rising decision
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
.endc
.end
