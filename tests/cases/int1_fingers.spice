* a flat int1 in the form of Magic's extraction: one device a finger
.subckt int1 vdd vss inp outp
X0 outp g1 mid vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.5p ps=3.0u w=1u l=0.13u pre_layout=0
X1 mid g1 outp vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 outp g1 mid vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X3 outp g2 mid vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 outp g1 mid vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=0.13u pre_layout=0
X5 vdd vdd vdd vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X6 inp outp cap_cmim l=18.2u w=18.2u
Cw0 outp vss 4.1f
.ends int1
