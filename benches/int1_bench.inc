* int1 bench harness; the deck sets .param tclk t0 vcm_v fs_v held, and drives inp and inn
* each source: pwl for power-up and clocks (transient); dc is phase 2 with dp on when held = 1
* (op, ac and noise of a held integrator), and 0 when held = 0 (a copy only the transient powers)
* clock origin mid phase 1: p1 falls at 400 ns, p1d 5 ns later, p2 rises at 426 ns, p2d 5 ns
* later, both fall 950 ns on; dn on even clocks, dp on odd ones, so x = 0 steps u1 by 0.2 V a side

* supply and references, ramped from 0 V over 1 us
vdd vdd 0 dc {held*vdd} pwl(0 0 1u {vdd})
vcm vcm_s 0 dc {held*vcm_v} pwl(0 0 1u {vcm_v})
rcm vcm_s vcm 50
vrp vrp_s 0 dc {held*(vcm_v + fs_v/2)} pwl(0 0 1u {vcm_v + fs_v/2})
rrp vrp_s vrefp 50
vrn vrn_s 0 dc {held*(vcm_v - fs_v/2)} pwl(0 0 1u {vcm_v - fs_v/2})
rrn vrn_s vrefn 50

* bias block: ib1 into int1, ib2 into a copy of ota2's reference diode, vcmi to the top plates
xbias vdd 0 ib ib2 vcmi bias
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* tester inputs at vcm through 1 kohm; their switches stay open
rtp vcm tinp 1k
rtn vcm tinn 1k

* phases, 2 ns edges through 50 ohm; phase 1 is held during power-up
vp1 p1_s 0 dc 0 pwl(0 0 1u {vdd} {t0+400n} {vdd} {t0+402n} 0 {t0+1403.125n} 0 {t0+1405.125n} {vdd} {t0+2353.125n} {vdd}) r={t0+400n}
rp1 p1_s p1 50
vp1b p1b_s 0 dc {held*vdd} pwl(0 0 {t0+400n} 0 {t0+402n} {vdd} {t0+1403.125n} {vdd} {t0+1405.125n} 0 {t0+2353.125n} 0) r={t0+400n}
rp1b p1b_s p1b 50
vp1d p1d_s 0 dc 0 pwl(0 0 1u {vdd} {t0+405n} {vdd} {t0+407n} 0 {t0+1408.125n} 0 {t0+1410.125n} {vdd} {t0+2358.125n} {vdd}) r={t0+405n}
rp1d p1d_s p1d 50
vp1db p1db_s 0 dc {held*vdd} pwl(0 0 {t0+405n} 0 {t0+407n} {vdd} {t0+1408.125n} {vdd} {t0+1410.125n} 0 {t0+2358.125n} 0) r={t0+405n}
rp1db p1db_s p1db 50
vp2 p2_s 0 dc {held*vdd} pwl(0 0 {t0+426n} 0 {t0+428n} {vdd} {t0+1376n} {vdd} {t0+1378n} 0 {t0+2379.125n} 0) r={t0+426n}
rp2 p2_s p2 50
vp2b p2b_s 0 dc 0 pwl(0 0 1u {vdd} {t0+426n} {vdd} {t0+428n} 0 {t0+1376n} 0 {t0+1378n} {vdd} {t0+2379.125n} {vdd}) r={t0+426n}
rp2b p2b_s p2b 50
vdn dn_s 0 dc 0 pwl(0 0 {t0+431n} 0 {t0+433n} {vdd} {t0+1381n} {vdd} {t0+1383n} 0 {t0+4337.25n} 0) r={t0+431n}
rdn dn_s dn 50
vdnb dnb_s 0 dc {held*vdd} pwl(0 0 1u {vdd} {t0+431n} {vdd} {t0+433n} 0 {t0+1381n} 0 {t0+1383n} {vdd} {t0+4337.25n} {vdd}) r={t0+431n}
rdnb dnb_s dnb 50
vdp dp_s 0 dc {held*vdd} pwl(0 0 {t0+2384.125n} 0 {t0+2386.125n} {vdd} {t0+3334.125n} {vdd} {t0+3336.125n} 0 {t0+6290.375n} 0) r={t0+2384.125n}
rdp dp_s dp 50
vdpb dpb_s 0 dc 0 pwl(0 0 1u {vdd} {t0+2384.125n} {vdd} {t0+2386.125n} 0 {t0+3334.125n} 0 {t0+3336.125n} {vdd} {t0+6290.375n} {vdd}) r={t0+2384.125n}
rdpb dpb_s dpb 50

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
+ dp dpb dn dnb u1p u1n int1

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
