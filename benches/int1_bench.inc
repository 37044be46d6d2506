* int1 bench harness; the deck sets .param tclk t0 vcm_v fs_v held, and drives inp and inn
* x = 0 steps u1 by 0.2 V differential a clock (clocked.inc: dn on even clocks, dp on odd ones)
.include clocked.inc
.include ../blocks/clkgen.sp

* int1's chopper from clkgen's own divider on p2d; chop_on = 0 (alterparam) holds the straight
* state, and every dc solve holds it too
.param chop_on=1
vchop chop_s 0 dc 0 pwl(0 0 1u {chop_on*vdd})
rchop chop_s chop 50
xchop vdd 0 p2d p2db chop cha chab chb chbb chopgen

* bias block: ib1 into int1, ib2 into a copy of ota2's reference diode, vcmi to the top plates
xbias vdd 0 ib ib2 vcmi bias
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* tester inputs at vcm through 1 kohm; their switches stay open
rtp vcm tinp 1k
rtn vcm tinn 1k

* sampling gates: sin is p1d outside test mode; scm and st stay off
rsin p1d sin 50
rsinb p1db sinb 50
rscm scm 0 50
vscmb scmb_s 0 dc {held*vdd} pwl(0 0 1u {vdd})
rscmb scmb_s scmb 50
rst st 0 50
rstb scmb_s stb 50

* int1's own supply current (OTA1; the switches and cmfb draw none)
vidd vdd vddi 0
xdut vddi 0 inp inn tinp tinn vcm vrefp vrefn vcmi ib p1 p1b p2 p2b sin sinb scm scmb st stb
+ dp dpb dn dnb u1p u1n cha chab chb chbb int1

* int2's input: c1' 0.5 pF a side, bottom plate sampling u1 under p1d, top plate to vcmi
.subckt int2in vdd vss up un vcm vcmi p1 p2 p1d p1db
xlsp1 up p1d lbp vss sg13_lv_nmos w=1u l=0.13u
xlsp2 up p1db lbp vdd sg13_lv_pmos w=2u l=0.13u
xlsn1 un p1d lbn vss sg13_lv_nmos w=1u l=0.13u
xlsn2 un p1db lbn vdd sg13_lv_pmos w=2u l=0.13u
xlcp ltp lbp cap_cmim w=18.2u l=18.2u
xlcn ltn lbn cap_cmim w=18.2u l=18.2u
xltp1 ltp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xltn1 ltn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xlbp2 lbp p2 vcm vss sg13_lv_nmos w=1u l=0.13u
xlbn2 lbn p2 vcm vss sg13_lv_nmos w=1u l=0.13u
xltp2 ltp p2 vcmi vss sg13_lv_nmos w=1u l=0.13u
xltn2 ltn p2 vcmi vss sg13_lv_nmos w=1u l=0.13u
xwp up vss cparasitic c=20f
xwn un vss cparasitic c=20f
.ends
xload vdd 0 u1p u1n vcm vcmi p1 p2 p1d p1db int2in
