* ss temp=27.0 vdd=1.32
