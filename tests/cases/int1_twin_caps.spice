* a flat int1 in the form of Magic's extraction, with a few wiring capacitors
.subckt int1 vdd vss outp outn
X0 outp g1 vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
Cw0 outp vss 100f
Cw1 outn vss 0.12p
Cw2 outp outn 5f
Cw3 outp vdd 3e-15
Cw4 xota_d1n vss 40f
Cw5 xota_d1p vss 40f
Cw6 xota_d1n xota_d1p 2f
Cw7 xota_d1p outn 2.5f
Cw8 cmc vss 61f
.ends int1
