Krummenacher OTA integrating onto a floating capacitor
.option num_threads=1
.param iu=10u vcm=0.85

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vcm}

* bias from unit diodes
Ibn vdd vbn {iu}
XBN vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2
Ibp vbp vss {iu}
XBP vbp vbp vdd vdd sg13_lv_pmos w=104u l=5u ng=13

* differential input through 1 kOhm a side
Vid vid 0 0 ac 1
Ep inpd vref vid 0 0.5
En innd vref vid 0 -0.5
Rip inpd inp 1k
Rin innd inn 1k

* integrator under test, CM held by the CMFB, dc path through its sense resistors
X1 inp inn outp outn vbn vbp cmc vdd vss haygm_ota
XC1 outp outn cap_cmim w=36.5u l=36.5u
XCM outp outn vref cmc vbn vdd vss haygm_cmfb

* replica with outputs held gives G and the output capacitance
Vrid rid 0 0
Erp rinp vref rid 0 0.5
Ern rinn vref rid 0 -0.5
Vrop ropv 0 {vcm}
Vron ronv 0 {vcm}
Vtop rop ropv 0
X2 rinp rinn rop ronv vbn vbp cmc vdd vss haygm_ota

* lone capacitor for its value
Vcap capv 0 0
XC2 capv 0 cap_cmim w=36.5u l=36.5u

.control
* transconductance from the replica
dc Vrid -10m 10m 1m
let iod = i(vrop) - i(vron)
let gd = deriv(iod)
let g0 = gd[10]
let g_us = g0*1e6
set g_value = "$&g0"
echo "g_us = $&g_us"

* capacitor and output node capacitance at 1 MHz
alter @vcap[acmag] = 1
alter @vtop[acmag] = 1
alter @vid[acmag] = 0
ac lin 1 1meg 1meg
let c_mim_ff = -imag(i(vcap))/(2*pi*1meg)*1e15
let c_out_ff = -imag(i(vtop))/(2*pi*1meg)*1e15
set c_value = "$&c_mim_ff"
set c_node = "$&c_out_ff"
echo "c_mim_ff = $&c_mim_ff"
echo "c_out_ff = $&c_out_ff"
alter @vcap[acmag] = 0
alter @vtop[acmag] = 0
alter @vid[acmag] = 1

* unity-gain frequency of the integrator
ac dec 50 10k 1g
let vod_db = db(v(outp) - v(outn))
meas ac f_unity_hz when vod_db=0
let f_unity_mhz = f_unity_hz/1e6
let c_total = ($c_value + $c_node/2)*1e-15
let f_expected_mhz = $g_value/(4*pi*c_total)/1e6
let f_mim_only_mhz = $g_value/(4*pi*$c_value*1e-15)/1e6
let f_ratio = f_unity_mhz/f_expected_mhz
echo "f_unity_mhz = $&f_unity_mhz"
echo "f_expected_mhz = $&f_expected_mhz"
echo "f_mim_only_mhz = $&f_mim_only_mhz"
echo "f_ratio = $&f_ratio"
.endc
.end
