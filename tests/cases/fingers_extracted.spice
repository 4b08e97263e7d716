* two fingers of one device with drain and source exchanged, one device of its own, and a dummy
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=0.5u pre_layout=0
X2 a g vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=9n ps=1m w=2u l=0.5u pre_layout=0
C0 a vss 1.5f
.ends cell
