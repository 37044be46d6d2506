.subckt int2 vdd vss inp inn vcm vrefp vrefn vcmi ib p1 p1b p2 p2b p1d p1db dp dpb dn dnb outp outn
.include ota2.sp
.include cmfb.sp

xota vdd vss vgn vgp outp outn ib cmc vbcm ota2
xcmfb vdd vss outp outn vcm vbcm cmc p1 p1b p2 p2b cmfb

* c1': one 0.5 pf unit a side
xc1p tp bp cap_cmim w=18.2u l=18.2u
xc1n tn bn cap_cmim w=18.2u l=18.2u

* c2': two units a side; vgp feeds the ota's inverting input for outp
xc2p1 vgp outp cap_cmim w=18.2u l=18.2u
xc2p2 vgp outp cap_cmim w=18.2u l=18.2u
xc2n1 vgn outn cap_cmim w=18.2u l=18.2u
xc2n2 vgn outn cap_cmim w=18.2u l=18.2u

* top plates: nmos at ~0.3 v
xmt1p tp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xmt2p tp p2 vgp vss sg13_lv_nmos w=1u l=0.13u
xmt1n tn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xmt2n tn p2 vgn vss sg13_lv_nmos w=1u l=0.13u

* bottom plates: transmission gates at vcm +- 0.34 v, a quarter of int1's load
xmspn bp p1d inp vss sg13_lv_nmos w=1u l=0.13u
xmspp bp p1db inp vdd sg13_lv_pmos w=2u l=0.13u
xmsnn bn p1d inn vss sg13_lv_nmos w=1u l=0.13u
xmsnp bn p1db inn vdd sg13_lv_pmos w=2u l=0.13u
* dac: dp takes the inp side to vrefp, dn the reverse
xmdppn bp dp vrefp vss sg13_lv_nmos w=1u l=0.13u
xmdppp bp dpb vrefp vdd sg13_lv_pmos w=2u l=0.13u
xmdpnn bn dp vrefn vss sg13_lv_nmos w=1u l=0.13u
xmdpnp bn dpb vrefn vdd sg13_lv_pmos w=2u l=0.13u
xmdnpn bp dn vrefn vss sg13_lv_nmos w=1u l=0.13u
xmdnpp bp dnb vrefn vdd sg13_lv_pmos w=2u l=0.13u
xmdnnn bn dn vrefp vss sg13_lv_nmos w=1u l=0.13u
xmdnnp bn dnb vrefp vdd sg13_lv_pmos w=2u l=0.13u

* estimated wire loads
xcpvgp vgp vss cparasitic c=10f
xcpvgn vgn vss cparasitic c=10f
xcpoutp outp vss cparasitic c=15f
xcpoutn outn vss cparasitic c=15f
xcpbp bp vss cparasitic c=10f
xcpbn bn vss cparasitic c=10f
.ends
