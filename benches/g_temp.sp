Transconductor G over temperature on its own bias
.option num_threads=1

* supply and mid code
Vdd vdd 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}

* bias core and DAC
XBIAS pbias nbias vdd 0 haygm_bias
Vref vref 0 0.85
XDAC t0 t1 t2 t3 t4 pbias vref vbn vbp vdd 0 haygm_trim_dac

* transconductor, outputs held at the reference so the CMFB sits at its balance
Vcm cm 0 0.85
Ep inp cm drive 0 0.5
En inn cm drive 0 -0.5
Vdrive drive 0 dc 0 ac 1
Voutp outp vref 0
Voutn outn vref 0
XOTA inp inn outp outn vbn vbp cmc vdd 0 haygm_ota
XCMFB outp outn vref cmc vbn vdd 0 haygm_cmfb

.control
* read G at each temperature
foreach celsius -40 27 105
  option temp=$celsius
  ac lin 1 1k 1k
  let g_us = abs(real(i(voutn) - i(voutp))) * 1e6
  let i_unit_ua = @n.xdac.xmn.nsg13_lv_nmos[ids] * 1e6
  echo "g_us_at $celsius = $&g_us"
  echo "unit current at $celsius = $&i_unit_ua uA"
  set g_$celsius = "$&g_us"
end

* drift from 27 C, each end
let drift_cold = ($g_-40 / $g_27 - 1) * 100
let drift_hot = ($g_105 / $g_27 - 1) * 100
echo "g_drift_pct = $&drift_cold"
echo "g_drift_pct = $&drift_hot"
.endc
.end
