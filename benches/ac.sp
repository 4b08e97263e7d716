haygm ac response at mid code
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

* input through 1 kOhm a side at 0.85 V common mode
Vcm cm 0 0.85
Esp sp cm drive 0 0.5
Esn sn cm drive 0 -0.5
Vdrive drive 0 dc 0 ac 1
Rsp sp inp 1k
Rsn sn inn 1k

* clock through a buffer
Vclk clks 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
XCLK clks clk vdd 0 haygm_clock_buffer

XDUT inp inn outp outn clk tm t0 t1 t2 t3 t4 cmp vdd 0 haygm
XNEXT outp outn 0 haygm_next_stage

.control
* sweep and measure the differential output
ac dec 40 10k 100meg
let vod = v(outp) - v(outn)
wrdata ac_vod.txt vod
let gain_db = db(vod)
meas ac dc_gain_db find gain_db at=10k
meas ac peak_db max gain_db
let rel_db = gain_db - dc_gain_db
meas ac f3db when rel_db=-3 fall=1
let f3db_mhz = f3db / 1e6
let peaking_db = peak_db - dc_gain_db
echo "f3db_mhz = $&f3db_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "peaking_db = $&peaking_db"
.endc
.end
