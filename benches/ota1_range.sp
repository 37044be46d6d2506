ota1_range: OTA1's DC gain as ota1_gain measures it, input common mode at vcmi - 50 mV and vcmi + 50 mV
.include blocks/int1.sp

* review R6: the virtual ground settles to vcmi + vcm - (input common mode), one for one, plus the
* top-plate switches' injection. a first transient with the inputs at vcm + 50 mV finds that
* injection; the inputs are then moved by it so that OTA1's input common mode sits at vcmi - 50 mV
* (case lo), then at vcmi + 50 mV (case hi). each case as ota1_gain: clocked transient (x = 0, dn on
* even clocks and dp on odd ones), phase 2 held with dp on, op checked against the transient, gain
* from ac. ib is a 5 uA sink and vcmi a source at the bias block's law vdd/4 (0.27 V at 1.08 V,
* 0.33 V at 1.32 V); with the bias block itself the held op did not converge at ss_cold
.param tclk=1953.125n t0=2u vcm_v={vdd/2} fs_v=0.4 nclk=10 dcm=0.05
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vcm vcm_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
rcm vcm_s vcm 50
vrp vrp_s 0 dc {vcm_v + fs_v/2} ac 0.5 pwl(0 0 1u {vcm_v + fs_v/2})
rrp vrp_s vrefp 50
vrn vrn_s 0 dc {vcm_v - fs_v/2} ac 0.5 180 pwl(0 0 1u {vcm_v - fs_v/2})
rrn vrn_s vrefn 50
vcmi vcmi_s 0 dc {vdd/4} pwl(0 0 1u {vdd/4})
rcmi vcmi_s vcmi 50
* bias block's sink
iib ib 0 dc 5u pwl(0 0 1u 5u)
* signal inputs at vcm + dcm through 1 kohm
vi i_s 0 dc {vcm_v + dcm} pwl(0 0 1u {vcm_v + dcm})
rip i_s inp 1k
rin i_s inn 1k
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
vscm scm 0 0
vscmb scmb_s 0 dc {vdd} pwl(0 0 1u {vdd})
rscmb scmb_s scmb 50
vst st 0 0
vstb stb_s 0 dc {vdd} pwl(0 0 1u {vdd})
rstb stb_s stb 50


xdut vdd 0 inp inn tinp tinn vcm vrefp vrefn vcmi ib p1 p1b p2 p2b sin sinb scm scmb st stb
+ dp dpb dn dnb u1p u1n int1
xl vdd 0 u1p u1n vcm vcmi p1 p2 sin sinb int2in

* holds as in ota1_gain: 1 Tohm in the transient; 100 Mohm (1 Gohm sensing the outputs) for op and ac
vbgp hgp u1p 0
rhgp hgp xdut.vgp 1e12 noisy=0
vbgn hgn u1n 0
rhgn hgn xdut.vgn 1e12 noisy=0
rmp u1p mid 1e12 noisy=0
rmn u1n mid 1e12 noisy=0
vbc hc mid 0
rhc hc xdut.cmc 1e12 noisy=0
* the held op has a second solution with the pair cut off and the outputs at vdd: start near vg
.nodeset v(xdut.vgp)={vdd/4 - dcm + 0.008} v(xdut.vgn)={vdd/4 - dcm + 0.008} v(u1p)={vcm_v} v(u1n)={vcm_v}

.options method=gear gmin=1e-15
.csparam tstop={t0 + nclk*tclk - 500n}
.csparam tclk={tclk}
.csparam t0={t0}
.csparam nclk={nclk}
.csparam vddv={vdd}
.control
let fail = 0
let th = t0 + (nclk - 1)*tclk + 1370e-9
set s_th = "$&th"
save v(u1p) v(u1n) v(xdut.vgp) v(xdut.vgn) v(xdut.cmc) v(vcmi)

* injection: virtual ground against vcmi with the inputs at vcm + 50 mV
tran 1n $&tstop 0 5n
let g1 = -99
let g2 = -99
let ci = -99
meas tran g1 find v(xdut.vgp) at=$&th
meas tran g2 find v(xdut.vgn) at=$&th
meas tran ci find v(vcmi) at=$&th
if g1 < 0 | g2 < 0 | ci < 0
  echo "ota1_range: first transient not measured"
  quit 1
end
let inj = (g1 + g2)/2 - ci + 0.05
let inj_mv = inj*1e3
echo "vg_shift_mv = $&inj_mv"
set s_inj = "$&inj"

* case 0: lo (vg = vcmi - 50 mV), case 1: hi (vg = vcmi + 50 mV)
set s_g0 = "-999"
set s_g1 = "-999"
foreach k 0 1
  let x = $s_inj + 0.05 - 0.1*$k
  alterparam dcm = $&x
  reset
  tran 1n $&tstop 0 5n
  let tr_op = -99
  let tr_on = -99
  let tr_gp = -99
  let tr_gn = -99
  let tr_c = -99
  let tr_ci = -99
  meas tran tr_op find v(u1p) at=$s_th
  meas tran tr_on find v(u1n) at=$s_th
  meas tran tr_gp find v(xdut.vgp) at=$s_th
  meas tran tr_gn find v(xdut.vgn) at=$s_th
  meas tran tr_c find v(xdut.cmc) at=$s_th
  meas tran tr_ci find v(vcmi) at=$s_th
  if tr_op < 0 | tr_on < 0 | tr_gp < 0 | tr_gn < 0 | tr_c < 0 | tr_ci < 0
    echo "ota1_range: transient levels of case $k not measured"
    quit 1
  end
  let bgp = tr_gp - tr_op
  let bgn = tr_gn - tr_on
  let bc = tr_c - (tr_op + tr_on)/2
  let dvg_mv = ((tr_gp + tr_gn)/2 - tr_ci)*1e3
  echo "case $k: vg_minus_vcmi_mv = $&dvg_mv"
  alter vbgp dc = bgp
  alter vbgn dc = bgn
  alter vbc dc = bc
  alter rhgp = 1e8
  alter rhgn = 1e8
  alter rmp = 1e9
  alter rmn = 1e9
  alter rhc = 1e8
  set s_op = "$&tr_op"
  set s_on = "$&tr_on"
  set s_gp = "$&tr_gp"
  set s_gn = "$&tr_gn"
  set s_c = "$&tr_c"
  set s_bgp = "$&bgp"
  set s_bgn = "$&bgn"
  set s_bc = "$&bc"

* held phase 2: one leakage correction of the holds (the held node's error less that of the node
* its battery sits on), then the op that is checked against the transient
  op
  let b = $s_bgp - (v(xdut.vgp) - $s_gp) + (v(u1p) - $s_op)
  alter vbgp dc = b
  let b = $s_bgn - (v(xdut.vgn) - $s_gn) + (v(u1n) - $s_on)
  alter vbgn dc = b
  let b = $s_bc - (v(xdut.cmc) - $s_c) + ((v(u1p) + v(u1n))/2 - ($s_op + $s_on)/2)
  alter vbc dc = b
  op
  let d = abs(v(u1p) - $s_op)
  let d = max(d, abs(v(u1n) - $s_on))
  let d = max(d, abs(v(xdut.vgp) - $s_gp))
  let d = max(d, abs(v(xdut.vgn) - $s_gn))
  let d = max(d, abs(v(xdut.cmc) - $s_c))
  let d_mv = d*1e3
  echo "case $k: op_check_mv = $&d_mv"
  if d > 0.02
    echo "ota1_range: case $k: operating point differs from the transient by over 20 mV"
    let fail = 1
  end
  let o1 = v(u1p)
  let o2 = v(u1n)
  if o1 < 0.1 | o2 < 0.1 | o1 > vddv - 0.1 | o2 > vddv - 0.1
    echo "ota1_range: case $k: an OTA output sits at a rail"
    let fail = 1
  end
  set s_fail = "$&fail"

  ac dec 10 1 100k
  let a = (v(u1p) - v(u1n))/(v(xdut.vgn) - v(xdut.vgp))
  let adb = db(a)
  let gk = -999
  meas ac gk find adb at=10
  let fail = $s_fail
  if gk < 0 | gk > 150
    echo "ota1_range: case $k: gain not measured"
    let fail = 1
  end
  set s_g$k = "$&gk"
  set s_fail = "$&fail"
end
let fail = $s_fail
let gain_lo_db = $s_g0
let gain_hi_db = $s_g1
let range_ok = 0
if gain_lo_db >= 60 & gain_hi_db >= 60
  let range_ok = 1
end
echo "gain_lo_db = $&gain_lo_db"
echo "gain_hi_db = $&gain_hi_db"
echo "range_ok = $&range_ok"
if fail > 0
  echo "ota1_range: failed"
  quit 1
end
quit 0
.endc
.end
