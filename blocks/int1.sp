.include ota1.sp
.include cmfb.sp

.subckt int1 vdd vss inp inn tinp tinn vcm vrefp vrefn vcmi ib p1 p1b p2 p2b sin sinb scm scmb st stb dp dpb dn dnb outp outn
+ cha chab chb chbb
xota vdd vss vgn vgp outp outn ib cmc vbcm cha chab chb chbb ota1
xnet vdd vss inp inn tinp tinn vcm vrefp vrefn vcmi p1 p1b p2 p2b sin sinb scm scmb st stb dp dpb dn dnb
+ outp outn vgp vgn cmc vbcm int1net
.ends

* the network around ota1: the stability bench opens the loop between the two
.subckt int1net vdd vss inp inn tinp tinn vcm vrefp vrefn vcmi p1 p1b p2 p2b sin sinb scm scmb st stb dp dpb dn dnb
+ outp outn vgp vgn cmc vbcm
xcmfb vdd vss outp outn vcm vbcm cmc p1 p1b p2 p2b cmfb

* c1: 4 units of 0.5 pf a side, top plate to the virtual ground
xc1p1 tp bp cap_cmim w=18.2u l=18.2u
xc1p2 tp bp cap_cmim w=18.2u l=18.2u
xc1p3 tp bp cap_cmim w=18.2u l=18.2u
xc1p4 tp bp cap_cmim w=18.2u l=18.2u
xc1n1 tn bn cap_cmim w=18.2u l=18.2u
xc1n2 tn bn cap_cmim w=18.2u l=18.2u
xc1n3 tn bn cap_cmim w=18.2u l=18.2u
xc1n4 tn bn cap_cmim w=18.2u l=18.2u

* c2: 8 units a side; vgp feeds the ota's inverting input for outp
xc2p1 vgp outp cap_cmim w=18.2u l=18.2u
xc2p2 vgp outp cap_cmim w=18.2u l=18.2u
xc2p3 vgp outp cap_cmim w=18.2u l=18.2u
xc2p4 vgp outp cap_cmim w=18.2u l=18.2u
xc2p5 vgp outp cap_cmim w=18.2u l=18.2u
xc2p6 vgp outp cap_cmim w=18.2u l=18.2u
xc2p7 vgp outp cap_cmim w=18.2u l=18.2u
xc2p8 vgp outp cap_cmim w=18.2u l=18.2u
xc2n1 vgn outn cap_cmim w=18.2u l=18.2u
xc2n2 vgn outn cap_cmim w=18.2u l=18.2u
xc2n3 vgn outn cap_cmim w=18.2u l=18.2u
xc2n4 vgn outn cap_cmim w=18.2u l=18.2u
xc2n5 vgn outn cap_cmim w=18.2u l=18.2u
xc2n6 vgn outn cap_cmim w=18.2u l=18.2u
xc2n7 vgn outn cap_cmim w=18.2u l=18.2u
xc2n8 vgn outn cap_cmim w=18.2u l=18.2u

* top plates: nmos at ~0.3 v, small for low injection
xmt1p tp p1 vcmi vss sg13_lv_nmos w=2u l=0.13u
xmt2p tp p2 vgp vss sg13_lv_nmos w=2u l=0.13u
xmt1n tn p1 vcmi vss sg13_lv_nmos w=2u l=0.13u
xmt2n tn p2 vgn vss sg13_lv_nmos w=2u l=0.13u

* bottom plates: transmission gates at vcm +- 0.2 v, sized for ron at vcm, 1.08 v, ss_cold:
* sampling gates <= 20 kohm (~14k), dac gates <= 4.25 kohm, 15% under their 5 kohm (~3.8k); 2u/4u and
* 4u/8u gave 23k and 11k, 10u/20u dac gates 4.55k
xmsinpn bp sin inp vss sg13_lv_nmos w=4u l=0.13u ng=4
xmsinpp bp sinb inp vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmsinnn bn sin inn vss sg13_lv_nmos w=4u l=0.13u ng=4
xmsinnp bn sinb inn vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmscmpn bp scm vcm vss sg13_lv_nmos w=4u l=0.13u ng=4
xmscmpp bp scmb vcm vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmscmnn bn scm vcm vss sg13_lv_nmos w=4u l=0.13u ng=4
xmscmnp bn scmb vcm vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmstpn bp st tinp vss sg13_lv_nmos w=4u l=0.13u ng=4
xmstpp bp stb tinp vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmstnn bn st tinn vss sg13_lv_nmos w=4u l=0.13u ng=4
xmstnp bn stb tinn vdd sg13_lv_pmos w=8u l=0.13u ng=4
* dac: dp takes the inp side to vrefp, dn the reverse
xmdppn bp dp vrefp vss sg13_lv_nmos w=12u l=0.13u ng=6
xmdppp bp dpb vrefp vdd sg13_lv_pmos w=24u l=0.13u ng=12
xmdpnn bn dp vrefn vss sg13_lv_nmos w=12u l=0.13u ng=6
xmdpnp bn dpb vrefn vdd sg13_lv_pmos w=24u l=0.13u ng=12
xmdnpn bp dn vrefn vss sg13_lv_nmos w=12u l=0.13u ng=6
xmdnpp bp dnb vrefn vdd sg13_lv_pmos w=24u l=0.13u ng=12
xmdnnn bn dn vrefp vss sg13_lv_nmos w=12u l=0.13u ng=6
xmdnnp bn dnb vrefp vdd sg13_lv_pmos w=24u l=0.13u ng=12

.ends
