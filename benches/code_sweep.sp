haygm f-3dB against trim code
.include ../cells/haygm.spice
.include fixture.inc

* supply and trim code
.param code=16
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vtm tm 0 0

* input through 1 kOhm a side at 0.85 V common mode
Vcm cm 0 0.85
Esp sp cm drive 0 0.5
Esn sn cm drive 0 -0.5
Vdrive drive 0 dc 0 ac 1
Rsp sp inp 1k
Rsn sn inn 1k
Vclk clk 0 0

XDUT inp inn outp outn clk tm t0 t1 t2 t3 t4 cmp vdd 0 haygm
XNEXT outp outn 0 haygm_next_stage

.control
* sweep every code and measure f-3dB
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  ac dec 40 1meg 30meg
  let gain_db = db(v(outp) - v(outn))
  meas ac low_db find gain_db at=1meg
  let rel_db = gain_db - low_db
  meas ac f3db when rel_db=-3.0103 fall=1
  let f3db_mhz = f3db / 1e6
  echo "code $code f3db_mhz $&f3db_mhz"
end
.endc
.end
