# Device points before sizing

`make devices` (benches/devices/run.sh) runs one diode-connected sg13_lv_nmos and sg13_lv_pmos at the planned current densities. The figures below come from that run. VDSsat is the PSP model's own vdss.

| Device, current | tt, 1.2 V, 27 C | ss, 1.08 V, 105 C | ss, 1.08 V, -40 C | ff, 1.32 V, 105 C |
|---|---|---|---|---|
| input nmos 10/0.5 um, 90 uA: VGS / VDSsat (V) | 0.443 / 0.181 | 0.471 / 0.220 | 0.512 / 0.150 | 0.372 / 0.221 |
| input nmos 10/0.5 um, 240 uA: VGS / VDSsat (V) | 0.555 / 0.248 | 0.610 / 0.302 | 0.608 / 0.208 | 0.507 / 0.300 |
| tail nmos 20/1 um, 90 uA: VGS / VDSsat (V) | 0.395 / 0.179 | 0.420 / 0.221 | 0.456 / 0.146 | 0.331 / 0.221 |
| load pmos 40/1 um, 90 uA: VSG / VDSsat (V) | 0.580 / 0.219 | 0.609 / 0.256 | 0.633 / 0.188 | 0.506 / 0.251 |
| load pmos 40/1 um, 240 uA: VSG / VDSsat (V) | 0.734 / 0.320 | 0.787 / 0.369 | 0.768 / 0.278 | 0.680 / 0.360 |

Two facts set the operating point. First, PSP's VDSsat at 105 C does not fall below about 0.2 V even in weak inversion (60 uA in the 40/1 um PMOS still gives 0.225 V at ss), while the loads have about 0.17 V of VSD at ss, 1.08 V with outputs at 0.85 V and 50 mV of swing. The saturation row read with vdss therefore cannot be met at ss, 105 C by sizing alone. Second, VT at ss, -40 C is 0.37 V against 0.28 V at tt, so the input pair keeps Vov1 near 0.14 V there only if its tt overdrive is no lower than about 0.16 V. The input pair is sized for Vov1 of about 0.16 V at tt and 90 uA a side.
