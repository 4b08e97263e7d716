# OTA output wiring

The first drawing of haygm_ota put the outp and outn tracks of every PMOS load row side by side, 0.3 um apart, and ran the outp and outn trunks next to each other. Magic's extraction (`signoff extract signoff/haygm_core.toml haygm_ota`, capacitance only) gave 168 fF from outp to outn, which adds 5% to C2 (3.30 pF) and moves f-3dB by about 2.5%. The load rows now carry vdd on the track between the two outputs, the three tracks sit at a quarter, half and three quarters of the finger width, and the trunks mirror about vdd. The same extraction now gives no outp to outn coupling and 161 fF (outp) and 166 fF (outn) from each output to all other nets, most of it to vbp and vdd.
