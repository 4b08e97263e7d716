Bias and trim DAC law
.option num_threads=1
Vdd vdd 0 {vdd}

* decode the code into trim pins, driven through 1 kOhm
Vcode code 0 16
Bt0 t0s 0 V = {vdd}*(floor(V(code)+0.5) - 2*floor((floor(V(code)+0.5))/2))
Bt1 t1s 0 V = {vdd}*(floor((floor(V(code)+0.5))/2) - 2*floor((floor(V(code)+0.5))/4))
Bt2 t2s 0 V = {vdd}*(floor((floor(V(code)+0.5))/4) - 2*floor((floor(V(code)+0.5))/8))
Bt3 t3s 0 V = {vdd}*(floor((floor(V(code)+0.5))/8) - 2*floor((floor(V(code)+0.5))/16))
Bt4 t4s 0 V = {vdd}*floor((floor(V(code)+0.5))/16)
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k

* bias and DAC
X1 pbias nbias vdd 0 haygm_bias
Vref vref 0 0.85
X2 t0 t1 t2 t3 t4 pbias vref vbn vbp vdd 0 haygm_trim_dac

* gate load of about 80 units on each bias line
Cvbn vbn 0 1.5p
Cvbp vbp vdd 1.5p

.control
save all @n.x2.xmn.nsg13_lv_nmos[ids] @n.x2.xmp.nsg13_lv_pmos[ids]

* read mid code and the supply current
op
let i_mid_ua = @n.x2.xmn.nsg13_lv_nmos[ids]*1e6
let bias_supply_ua = -i(Vdd)*1e6
let i_vbp_ua = abs(@n.x2.xmp.nsg13_lv_pmos[ids])*1e6
echo "i_mid_ua = $&i_mid_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "i_vbp_ua = $&i_vbp_ua"

* sweep all 32 codes
dc Vcode 0 31 1
let current = @n.x2.xmn.nsg13_lv_nmos[ids]
let ideal = (6 + v(code))/22
let ratio = current/current[16]
let error_pct = (ratio/ideal - 1)*100
let k = 0
while k < 32
  let i_ua = current[k]*1e6
  let e = error_pct[k]
  echo "code $&k current $&i_ua uA deviation $&e %"
  let k = k + 1
end

* check the law and the steps
let step = current[1,31] - current[0,30]
let i_code0_ua = current[0]*1e6
let i_code31_ua = current[31]*1e6
let dac_law_err_pct = vecmax(abs(error_pct))
let step_min_na = vecmin(step)*1e9
let dac_monotonic = step_min_na gt 0
echo "i_code0_ua = $&i_code0_ua"
echo "i_code31_ua = $&i_code31_ua"
echo "dac_law_err_pct = $&dac_law_err_pct"
echo "dac_step_min_na = $&step_min_na"
echo "dac_monotonic = $&dac_monotonic"
.endc
.end
