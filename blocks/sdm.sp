.include bias.sp
.include clkgen.sp
.include int1.sp
.include int2.sp
.include comparator.sp

.subckt sdm vdd vss inp inn tinp tinn vrefp vrefn vcm clk test tsel dout chop

* bias and phases
xbias vdd vss ib1 ib2 vcmi bias
xclk vdd vss clk d test tsel p1 p1b p2 p2b p1d p1db sin sinb scm scmb st stb dp dpb dn dnb
+ chop cha chab chb chbb clkgen

* loop
xint1 vdd vss inp inn tinp tinn vcm vrefp vrefn vcmi ib1 p1 p1b p2 p2b sin sinb scm scmb st stb
+ dp dpb dn dnb u1p u1n cha chab chb chbb int1
xint2 vdd vss u1p u1n vcm vrefp vrefn vcmi ib2 p1 p1b p2 p2b p1d p1db dp dpb dn dnb u2p u2n int2
xcmp vdd vss u2p u2n p1 d db comparator

* output buffer
xbn1 dbuf d vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1 dbuf d vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2 dout dbuf vss vss sg13_lv_nmos w=1u l=0.13u
* drives 50 fF of logic and wire in a few ns
xbp2 dout dbuf vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire loads: phases run across both integrators, u1 and u2 between blocks
xw1 p1 vss cparasitic c=30f
xw2 p1b vss cparasitic c=30f
xw3 p2 vss cparasitic c=30f
xw4 p2b vss cparasitic c=30f
xw5 dp vss cparasitic c=20f
xw6 dpb vss cparasitic c=20f
xw7 dn vss cparasitic c=20f
xw8 dnb vss cparasitic c=20f
xw9 u1p vss cparasitic c=20f
xw10 u1n vss cparasitic c=20f
xw11 u2p vss cparasitic c=15f
xw12 u2n vss cparasitic c=15f
xw13 vcmi vss cparasitic c=30f
xw14 ib1 vss cparasitic c=15f
xw15 ib2 vss cparasitic c=15f
xw16 d vss cparasitic c=15f
xw17 cha vss cparasitic c=15f
xw18 chab vss cparasitic c=15f
xw19 chb vss cparasitic c=15f
xw20 chbb vss cparasitic c=15f
.ends sdm
