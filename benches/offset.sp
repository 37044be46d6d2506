offset: input-referred offset of the first integrator from a clocked transient
.include blocks/int1.sp
.include blocks/bias.sp

* int1 converts x = 0 (inputs at vcm through 1 kohm) with the dac alternating: dn on even clocks,
* dp on odd ones, so the dac's charge cancels over every two clocks. each clock moves u1 by
* (c1/c2)(x + vos), where vos is everything that acts as an input (ota1's offset, the top-plate
* switches' injection, the cmfb's): vos = (u1(k0 + n) - u1(k0))/(n c1/c2), u1 taken at the end of
* phase 2 of dp clocks, after the cmfb has settled. ota1's finite-gain leak over n = 6 clocks is
* under 0.2% of the figure. mismatch: signoff loads the kit's _mismatch sections (every sg13_lv
* device draws its own vth and mobility, mm_ok = 1 by default) with a fixed seed per sample
.param tclk=1953.125n t0=2u vcm_v={vdd/2} fs_v=0.4 k0=3 n=6 ratio=0.5
vdd vdd 0 pwl(0 0 1u {vdd})
vcm vcm_s 0 pwl(0 0 1u {vcm_v})
rcm vcm_s vcm 50
vrp vrp_s 0 pwl(0 0 1u {vcm_v + fs_v/2})
rrp vrp_s vrefp 50
vrn vrn_s 0 pwl(0 0 1u {vcm_v - fs_v/2})
rrn vrn_s vrefn 50
rip vcm inp 1k
rin vcm inn 1k
rtp vcm tinp 1k
rtn vcm tinn 1k

* stand-in for int2's input: c1' 0.5 pF a side sampling u1 under sin, top plate to vcmi
.subckt int2in vdd vss up un vcm vcmi p1 p2 sin sinb
xlsp1 up sin lbp vss sg13_lv_nmos w=1u l=0.13u
xlsp2 up sinb lbp vdd sg13_lv_pmos w=2u l=0.13u
xlsn1 un sin lbn vss sg13_lv_nmos w=1u l=0.13u
xlsn2 un sinb lbn vdd sg13_lv_pmos w=2u l=0.13u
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

* phases, 2 ns edges through 50 ohm; phase 1 is held during power-up
vp1 p1_s 0 pwl(0 0 1u {vdd} {t0+400n} {vdd} {t0+402n} 0 {t0+1403.125n} 0 {t0+1405.125n} {vdd} {t0+2353.125n} {vdd}) r={t0+400n}
rp1 p1_s p1 50
vp1b p1b_s 0 pwl(0 0 {t0+400n} 0 {t0+402n} {vdd} {t0+1403.125n} {vdd} {t0+1405.125n} 0 {t0+2353.125n} 0) r={t0+400n}
rp1b p1b_s p1b 50
vsin sin_s 0 pwl(0 0 1u {vdd} {t0+405n} {vdd} {t0+407n} 0 {t0+1408.125n} 0 {t0+1410.125n} {vdd} {t0+2358.125n} {vdd}) r={t0+405n}
rsin sin_s sin 50
vsinb sinb_s 0 pwl(0 0 {t0+405n} 0 {t0+407n} {vdd} {t0+1408.125n} {vdd} {t0+1410.125n} 0 {t0+2358.125n} 0) r={t0+405n}
rsinb sinb_s sinb 50
vp2 p2_s 0 pwl(0 0 {t0+426n} 0 {t0+428n} {vdd} {t0+1376n} {vdd} {t0+1378n} 0 {t0+2379.125n} 0) r={t0+426n}
rp2 p2_s p2 50
vp2b p2b_s 0 pwl(0 0 1u {vdd} {t0+426n} {vdd} {t0+428n} 0 {t0+1376n} 0 {t0+1378n} {vdd} {t0+2379.125n} {vdd}) r={t0+426n}
rp2b p2b_s p2b 50
vdn dn_s 0 pwl(0 0 {t0+431n} 0 {t0+433n} {vdd} {t0+1381n} {vdd} {t0+1383n} 0 {t0+4337.25n} 0) r={t0+431n}
rdn dn_s dn 50
vdnb dnb_s 0 pwl(0 0 1u {vdd} {t0+431n} {vdd} {t0+433n} 0 {t0+1381n} 0 {t0+1383n} {vdd} {t0+4337.25n} {vdd}) r={t0+431n}
rdnb dnb_s dnb 50
vdp dp_s 0 pwl(0 0 {t0+2384.125n} 0 {t0+2386.125n} {vdd} {t0+3334.125n} {vdd} {t0+3336.125n} 0 {t0+6290.375n} 0) r={t0+2384.125n}
rdp dp_s dp 50
vdpb dpb_s 0 pwl(0 0 1u {vdd} {t0+2384.125n} {vdd} {t0+2386.125n} 0 {t0+3334.125n} 0 {t0+3336.125n} {vdd} {t0+6290.375n} {vdd}) r={t0+2384.125n}
rdpb dpb_s dpb 50
rscm scm 0 50
vscmb scmb_s 0 pwl(0 0 1u {vdd})
rscmb scmb_s scmb 50
rst st 0 50
vstb stb_s 0 pwl(0 0 1u {vdd})
rstb stb_s stb 50


xb vdd 0 ib1 ib2 vcmi bias
* ib2 into a copy of ota2's reference diode
xd2 ib2 ib2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xdut vdd 0 inp inn tinp tinn vcm vrefp vrefn vcmi ib1 p1 p1b p2 p2b sin sinb scm scmb st stb
+ dp dpb dn dnb u1p u1n int1
xl vdd 0 u1p u1n vcm vcmi p1 p2 sin sinb int2in

.options method=gear reltol=1e-4
.csparam tstop={t0 + (k0 + n)*tclk + 1400n}
.csparam tclk={tclk}
.csparam t0={t0}
.csparam k0={k0}
.csparam n={n}
.csparam ratio={ratio}
.csparam vddv={vdd}
.control
save v(u1p) v(u1n) v(xdut.vgp) v(xdut.vgn)
tran 1n $&tstop 0 5n
let vd = v(u1p) - v(u1n)
let ocm = (v(u1p) + v(u1n))/2
let ta = t0 + k0*tclk + 1350n
let tb = t0 + (k0 + n)*tclk + 1350n
let ua = -99
let ub = -99
let ca = -99
let cb = -99
let ta2 = ta + 20n
let tb2 = tb + 20n
meas tran ua avg vd from=$&ta to=$&ta2
meas tran ub avg vd from=$&tb to=$&tb2
meas tran ca avg ocm from=$&ta to=$&ta2
meas tran cb avg ocm from=$&tb to=$&tb2
if ua < -1 | ub < -1 | ca < 0.1 | cb < 0.1 | ca > vddv - 0.1 | cb > vddv - 0.1
  echo "offset: u1 not measured or its common mode at a rail"
  quit 1
end
if abs(ub) > 0.5
  echo "offset: u1 ran beyond 0.5 V differential"
  quit 1
end
let vos_mv = (ub - ua)/(n*ratio)*1e3
let ua_mv = ua*1e3
let ub_mv = ub*1e3
echo "u1_start_mv = $&ua_mv"
echo "u1_end_mv = $&ub_mv"
echo "u1_cm_v = $&cb"
echo "vos_mv = $&vos_mv"
quit 0
.endc
.end
