* supply, references and phases of a clocked integrator bench; the deck sets .param tclk t0
* vcm_v fs_v held. dc is phase 2 with dp on when held = 1 (op, ac and noise of a held
* integrator), and 0 when held = 0 (a copy only the transient powers)
* clock origin mid phase 1: p1 falls at 400 ns, p1d 5 ns later, p2 rises at 426 ns, p2d 4 ns and the
* dac phases 5 ns later, all fall 950 ns on; dn on even clocks, dp on odd ones

* supply and references, ramped from 0 V over 1 us
vdd vdd 0 dc {held*vdd} pwl(0 0 1u {vdd})
vcm vcm_s 0 dc {held*vcm_v} pwl(0 0 1u {vcm_v})
rcm vcm_s vcm 50
vrp vrp_s 0 dc {held*(vcm_v + fs_v/2)} pwl(0 0 1u {vcm_v + fs_v/2})
rrp vrp_s vrefp 50
vrn vrn_s 0 dc {held*(vcm_v - fs_v/2)} pwl(0 0 1u {vcm_v - fs_v/2})
rrn vrn_s vrefn 50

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
vp2d p2d_s 0 dc {held*vdd} pwl(0 0 {t0+430n} 0 {t0+432n} {vdd} {t0+1380n} {vdd} {t0+1382n} 0 {t0+2383.125n} 0) r={t0+430n}
rp2d p2d_s p2d 50
vp2db p2db_s 0 dc 0 pwl(0 0 1u {vdd} {t0+430n} {vdd} {t0+432n} 0 {t0+1380n} 0 {t0+1382n} {vdd} {t0+2383.125n} {vdd}) r={t0+430n}
rp2db p2db_s p2db 50

