* a flat int1 in the naming of an extracted netlist: inner nets carry the schematic path (xnet_tp)
.subckt int1 vdd vss inp inn tinp tinn vcm vrefp vrefn vcmi ib p1 p1b p2 p2b sin sinb scm scmb st stb
+ dp dpb dn dnb outp outn
xxnet_xc1p1 xnet_tp xnet_bp cap_cmim w=18.2e-6 l=18.2e-6
xxnet_xc1p2 xnet_tp xnet_bp cap_cmim w=18.2e-6 l=18.2e-6
xxnet_xc1p3 xnet_tp xnet_bp cap_cmim w=18.2e-6 l=18.2e-6
xxnet_xc1p4 xnet_tp xnet_bp cap_cmim w=18.2e-6 l=18.2e-6
xxnet_xc1n1 xnet_tn xnet_bn cap_cmim w=18.2e-6 l=18.2e-6
xxnet_xc1n2 xnet_tn xnet_bn cap_cmim w=18.2e-6 l=18.2e-6
xxnet_xc1n3 xnet_tn xnet_bn cap_cmim w=18.2e-6 l=18.2e-6
xxnet_xc2p1 vgp outp cap_cmim w=18.2e-6 l=18.2e-6
xxnet_xc2n1 vgn outn cap_cmim w=18.2e-6 l=18.2e-6
xxnet_xmt2p xnet_tp p2 vgp vss sg13_lv_nmos w=2e-6 l=0.13e-6
xxota_xm7a outp ib vdd vdd sg13_lv_pmos w=32e-6 l=1e-6 ng=8
c1 xnet_tp vss 4.1f
c2 xnet_bp vss 12.3f
c3 xnet_tp xnet_bp 0.6f
.ends
