Krummenacher OTA dc transfer and output conductance
.option num_threads=1
.param iu=10u vcm=0.85 vout=0.85

Vdd vdd 0 {vdd}
Vss vss 0 0

* bias from unit diodes
Ibn vdd vbn {iu}
XBN vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2
Ibp vbp vss {iu}
XBP vbp vbp vdd vdd sg13_lv_pmos w=104u l=5u ng=13

* CMFB diode at its balance current, half the CMFB tail
Icmc cmc vss {iu}
XBC cmc cmc vdd vdd sg13_lv_pmos w=26u l=1.25u ng=4

* differential input around the common mode
Vcm cm 0 {vcm}
Vid vid 0 0
Ep inpd cm vid 0 0.5
En innd cm vid 0 -0.5
Vtp inp inpd 0
Vtn inn innd 0

* outputs held
Voutp outp 0 {vout}
Voutn outn 0 {vout}

X1 inp inn outp outn vbn vbp cmc vdd vss haygm_ota

.control
set wr_singlescale
op
let gm1 = @n.x1.xm1.nsg13_lv_nmos[gm]
let gm1_us = gm1*1e6
set gm1_value = "$&gm1"
let ioc_ua = (i(voutp) + i(voutn))*1e6
let vs1 = v(x1.s1)
echo "gm1_us = $&gm1_us"
echo "ioc_ua = $&ioc_ua"

* sweep the differential input
dc Vid -0.3 0.3 2m
let iod = i(voutp) - i(voutn)
let gd = deriv(iod)
let mid = length(gd)/2 - 0.5
let g0 = gd[mid]
let g_us = g0*1e6
let g_ratio = g0/$gm1_value
let inside = abs(v(vid)) le 0.2001
let ripple = abs(gd/g0 - 1)*inside
let g_ripple_pct = vecmax(ripple)*100
let inside100 = abs(v(vid)) le 0.1001
let ripple100 = abs(gd/g0 - 1)*inside100
let g_ripple100_pct = vecmax(ripple100)*100
set g_value = "$&g_us"
echo "g_us = $&g_us"
echo "g_ratio = $&g_ratio"
echo "g_ripple_pct = $&g_ripple_pct"
echo "g_ripple100_pct = $&g_ripple100_pct"

* output admittance, one output at a time
alter @voutp[acmag] = 1
ac lin 1 1meg 1meg
let gds_outp_us = -real(i(voutp))*1e6
let gds_outp_pct = gds_outp_us/$g_value*100
let c_outp_ff = -imag(i(voutp))/(2*pi*1meg)*1e15
echo "gds_outp_us = $&gds_outp_us"
echo "gds_outp_pct = $&gds_outp_pct"
echo "c_outp_ff = $&c_outp_ff"
alter @voutp[acmag] = 0

alter @voutn[acmag] = 1
ac lin 1 1meg 1meg
let gds_outn_us = -real(i(voutn))*1e6
let gds_outn_pct = gds_outn_us/$g_value*100
let c_outn_ff = -imag(i(voutn))/(2*pi*1meg)*1e15
echo "gds_outn_us = $&gds_outn_us"
echo "gds_outn_pct = $&gds_outn_pct"
echo "c_outn_ff = $&c_outn_ff"
alter @voutn[acmag] = 0

* output admittance, outputs in antiphase, counted like G
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = 0.5
alter @voutn[acphase] = 180
ac lin 1 1meg 1meg
let gds_diff_us = -real(i(voutp) - i(voutn))*1e6
let gds_diff_pct = gds_diff_us/$g_value*100
echo "gds_diff_us = $&gds_diff_us"
echo "gds_diff_pct = $&gds_diff_pct"
alter @voutp[acmag] = 0
alter @voutn[acmag] = 0
alter @voutn[acphase] = 0

* input admittance, one gate at a time
alter @vtp[acmag] = 1
ac lin 1 1meg 1meg
let c_inp_ff = -imag(i(vtp))/(2*pi*1meg)*1e15
echo "c_inp_ff = $&c_inp_ff"
alter @vtp[acmag] = 0

alter @vtn[acmag] = 1
ac lin 1 1meg 1meg
let c_inn_ff = -imag(i(vtn))/(2*pi*1meg)*1e15
echo "c_inn_ff = $&c_inn_ff"
.endc
.end
