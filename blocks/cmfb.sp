.subckt cmfb vdd vss outp outn vcm vbcm cmc p1 p1b p2 p2b
* sense: ~150 ff a side, large against the cmc gate
xcsp cmc outp cap_cmim w=10u l=10u
xcsn cmc outn cap_cmim w=10u l=10u
* refresh: equal to sense, so half the error goes each clock
xcrp rtp rbp cap_cmim w=10u l=10u
xcrn rtn rbn cap_cmim w=10u l=10u

* phase 1: refresh caps to vcm and vbcm
xm1n rbp p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
xm1p rbp p1b vcm vdd sg13_lv_pmos w=1u l=0.13u
xm2n rbn p1 vcm vss sg13_lv_nmos w=0.5u l=0.13u
xm2p rbn p1b vcm vdd sg13_lv_pmos w=1u l=0.13u
xm3 rtp p1 vbcm vss sg13_lv_nmos w=0.5u l=0.13u
xm4 rtn p1 vbcm vss sg13_lv_nmos w=0.5u l=0.13u

* phase 2: refresh caps across the sense caps
xm5n rbp p2 outp vss sg13_lv_nmos w=0.5u l=0.13u
xm5p rbp p2b outp vdd sg13_lv_pmos w=1u l=0.13u
xm6n rbn p2 outn vss sg13_lv_nmos w=0.5u l=0.13u
xm6p rbn p2b outn vdd sg13_lv_pmos w=1u l=0.13u
xm7 rtp p2 cmc vss sg13_lv_nmos w=0.5u l=0.13u
xm8 rtn p2 cmc vss sg13_lv_nmos w=0.5u l=0.13u
.ends
