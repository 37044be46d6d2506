* int1 held in phase 2 with dp on, for .noise; the clocked transient of the same circuit sets the holds
* each source: dc = the held phase (op, noise); pwl = power-up and clocks (transient)
* transient: x = 0, dn on even clocks and dp on odd ones, cycle origin mid phase 1
.param tclk=1953.125n t0=2u vcm_v={vdd/2} fs_v=0.4 nclk=10

* supply, common mode and references
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vcm vcm_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
rcm vcm_s vcm 50
vrp vrp_s 0 dc {vcm_v + fs_v/2} ac 1 pwl(0 0 1u {vcm_v + fs_v/2})
rrp vrp_s vrefp 50
vrn vrn_s 0 dc {vcm_v - fs_v/2} pwl(0 0 1u {vcm_v - fs_v/2})
rrn vrn_s vrefn 50

* bias block: ib1 into int1, ib2 into a copy of ota2's reference diode, vcmi to the top plates
xbias vdd 0 ib ib2 vcmi bias
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* inputs through 1 kohm at common mode; off in phase 2
vip ip_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
rip ip_s inp 1k
vin in_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
rin in_s inn 1k
vtp tp_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
rtp tp_s tinp 1k
vtn tn_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
rtn tn_s tinn 1k

* phases, 2 ns edges through 50 ohm; phase 1 is held during power-up
vp1 p1_s 0 dc 0 pwl(0 0 1u {vdd} {t0+400n} {vdd} {t0+402n} 0 {t0+1403.125n} 0 {t0+1405.125n} {vdd} {t0+2353.125n} {vdd}) r={t0+400n}
rp1 p1_s p1 50
vp1b p1b_s 0 dc {vdd} pwl(0 0 {t0+400n} 0 {t0+402n} {vdd} {t0+1403.125n} {vdd} {t0+1405.125n} 0 {t0+2353.125n} 0) r={t0+400n}
rp1b p1b_s p1b 50
vsin sin_s 0 dc 0 pwl(0 0 1u {vdd} {t0+405n} {vdd} {t0+407n} 0 {t0+1408.125n} 0 {t0+1410.125n} {vdd} {t0+2358.125n} {vdd}) r={t0+405n}
rsin sin_s sin 50
vsinb sinb_s 0 dc {vdd} pwl(0 0 {t0+405n} 0 {t0+407n} {vdd} {t0+1408.125n} {vdd} {t0+1410.125n} 0 {t0+2358.125n} 0) r={t0+405n}
rsinb sinb_s sinb 50
vp2 p2_s 0 dc {vdd} pwl(0 0 {t0+426n} 0 {t0+428n} {vdd} {t0+1376n} {vdd} {t0+1378n} 0 {t0+2379.125n} 0) r={t0+426n}
rp2 p2_s p2 50
vp2b p2b_s 0 dc 0 pwl(0 0 1u {vdd} {t0+426n} {vdd} {t0+428n} 0 {t0+1376n} 0 {t0+1378n} {vdd} {t0+2379.125n} {vdd}) r={t0+426n}
rp2b p2b_s p2b 50
vdn dn_s 0 dc 0 pwl(0 0 {t0+431n} 0 {t0+433n} {vdd} {t0+1381n} {vdd} {t0+1383n} 0 {t0+4337.25n} 0) r={t0+431n}
rdn dn_s dn 50
vdnb dnb_s 0 dc {vdd} pwl(0 0 1u {vdd} {t0+431n} {vdd} {t0+433n} 0 {t0+1381n} 0 {t0+1383n} {vdd} {t0+4337.25n} {vdd}) r={t0+431n}
rdnb dnb_s dnb 50
vdp dp_s 0 dc {vdd} pwl(0 0 {t0+2384.125n} 0 {t0+2386.125n} {vdd} {t0+3334.125n} {vdd} {t0+3336.125n} 0 {t0+6290.375n} 0) r={t0+2384.125n}
rdp dp_s dp 50
vdpb dpb_s 0 dc 0 pwl(0 0 1u {vdd} {t0+2384.125n} {vdd} {t0+2386.125n} 0 {t0+3334.125n} 0 {t0+3336.125n} {vdd} {t0+6290.375n} {vdd}) r={t0+2384.125n}
rdpb dpb_s dpb 50
vscm scm_s 0 dc 0 pwl(0 0 1u 0)
rscm scm_s scm 50
vscmb scmb_s 0 dc {vdd} pwl(0 0 1u {vdd})
rscmb scmb_s scmb 50
vst st_s 0 dc 0 pwl(0 0 1u 0)
rst st_s st 50
vstb stb_s 0 dc {vdd} pwl(0 0 1u {vdd})
rstb stb_s stb 50

xdut vdd 0 inp inn tinp tinn vcm vrefp vrefn vcmi ib p1 p1b p2 p2b sin sinb scm scmb st stb
+ dp dpb dn dnb u1p u1n int1

* stand-in for int2's input: c1' 0.5 pF a side sampling u1 in phase 1
xlsp1 u1p sin lbp 0 sg13_lv_nmos w=1u l=0.13u
xlsp2 u1p sinb lbp vdd sg13_lv_pmos w=2u l=0.13u
xlsn1 u1n sin lbn 0 sg13_lv_nmos w=1u l=0.13u
xlsn2 u1n sinb lbn vdd sg13_lv_pmos w=2u l=0.13u
xlcp ltp lbp cap_cmim w=18.2u l=18.2u
xlcn ltn lbn cap_cmim w=18.2u l=18.2u
xltp1 ltp p1 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xltn1 ltn p1 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xlbp2 lbp p2 vcm 0 sg13_lv_nmos w=1u l=0.13u
xlbn2 lbn p2 vcm 0 sg13_lv_nmos w=1u l=0.13u
xltp2 ltp p2 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xltn2 ltn p2 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xwp u1p 0 cparasitic c=20f
xwn u1n 0 cparasitic c=20f

* op holds (review R3), noiseless, at the levels of the clocked transient. Each virtual ground hangs
* from its own output through 10 Gohm and a battery of (vg - out), which closes the OTA's
* differential loop at DC, and from a source at its own level through 1 Gohm, which holds the common
* mode: a hold from the outputs alone is positive common-mode feedback, and with the pair's gate
* leakage (~80 pA) the op falls to a second solution with the pair off and the outputs at vdd.
* The loop gain stays above 50 dB down to DC, so the OTA's noise still reaches c1 with gain 1.
* cmc follows the outputs' mean plus a battery, the DC law of the CMFB, through 1 Gohm: its
* switches leak ~40 pA, which a teraohm hold turns into volts; cmc carries no differential signal.
* The holds stay open (1e18) in the clocked transient; the control block closes them to the values
* above for the op and .noise.
vbgp hgp u1p dc 0
rhgp hgp xdut.vgp 1e18 noisy=0
vbgn hgn u1n dc 0
rhgn hgn xdut.vgn 1e18 noisy=0
vfgp fgp 0 dc 0.3
rfgp fgp xdut.vgp 1e18 noisy=0
vfgn fgn 0 dc 0.3
rfgn fgn xdut.vgn 1e18 noisy=0
vbcp hcp u1p dc 0
rhcp hcp xdut.cmc 1e18 noisy=0
vbcn hcn u1n dc 0
rhcn hcn xdut.cmc 1e18 noisy=0
