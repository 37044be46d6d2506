settle: first integrator, full-scale step, 0.1% settling from the start of phase 2
.include blocks/int1.sp
.include blocks/bias.sp

* clocks start at t0; cycle origin is mid phase 1: p1 falls at 400 ns, p1d 5 ns later,
* p2 rises at 426 ns, p2d 5 ns later, both fall 950 ns on, p1 rises again at 1403 ns
.param tclk=1953.125n t0=2u vcm_v={vdd/2} fs_v=0.4 nstep=12

* supply and references ramp up from 0 V over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vcm vcm_s 0 pwl(0 0 1u {vcm_v})
rcm vcm_s vcm 50
vrp vrp_s 0 pwl(0 0 1u {vcm_v + fs_v/2})
rrp vrp_s vrefp 50
vrn vrn_s 0 pwl(0 0 1u {vcm_v - fs_v/2})
rrn vrn_s vrefn 50
* bias block: its current falls ~20% at ss_cold, where slewing is slowest (review R2)
xbias vdd 0 ib ib2 vcmi bias
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* full-scale input through 1 kohm, changing mid phase 2: x = 0, then -1, +1, -1 ...
* with dn on even clocks and dp on odd ones, every clock steps u1 by 0.2 V a side
vip ip_s 0 pwl(0 0 1u {vcm_v} {t0+700n} {vcm_v} {t0+702n} {vcm_v - fs_v/2} {t0+tclk+700n} {vcm_v - fs_v/2}
+ {t0+tclk+702n} {vcm_v + fs_v/2} {t0+2*tclk+700n} {vcm_v + fs_v/2} {t0+2*tclk+702n} {vcm_v - fs_v/2}
+ {t0+3*tclk+700n} {vcm_v - fs_v/2}) r={t0+tclk+700n}
rip ip_s inp 1k
vin in_s 0 pwl(0 0 1u {vcm_v} {t0+700n} {vcm_v} {t0+702n} {vcm_v + fs_v/2} {t0+tclk+700n} {vcm_v + fs_v/2}
+ {t0+tclk+702n} {vcm_v - fs_v/2} {t0+2*tclk+700n} {vcm_v - fs_v/2} {t0+2*tclk+702n} {vcm_v + fs_v/2}
+ {t0+3*tclk+700n} {vcm_v + fs_v/2}) r={t0+tclk+700n}
rin in_s inn 1k
vtp tinp 0 pwl(0 0 1u {vcm_v})
vtn tinn 0 pwl(0 0 1u {vcm_v})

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
vscm scm 0 0
vscmb scmb_s 0 pwl(0 0 1u {vdd})
rscmb scmb_s scmb 50
vst st 0 0
vstb stb_s 0 pwl(0 0 1u {vdd})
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

.options method=gear
.csparam tstop={t0 + (nstep+2)*tclk}
.csparam tclk={tclk}
.csparam t0={t0}
.csparam nstep={nstep}
.control
save v(u1p) v(u1n) v(xdut.vgp) v(xdut.vgn) i(vdd)
tran 0.5n $&tstop 0 2n
let vd = v(u1p) - v(u1n)
let avid = abs(v(xdut.vgn) - v(xdut.vgp))
let fail = 0
let tworst = -1
let sworst = -1
let lworst = -1
let vstep = 0

* two steps: falling (clock nstep - 1) and rising (clock nstep); report the worse
let k = nstep - 1
while k <= nstep
  let ts = t0 + k*tclk + 426e-9
  let te = t0 + k*tclk + 1375e-9
  let v0 = -99
  let v1 = -99
  meas tran v0 find vd at=$&ts
  meas tran v1 find vd at=$&te
  let step = v1 - v0
  if abs(step) < 0.3 | abs(step) > 0.5
    echo "settle: step of clock $&k is $&step V, not the 0.4 V of a full-scale step"
    let fail = 1
  end
  let vstep = step
  let errn = abs(vd - v1)/abs(step)
  let tset = -1
  meas tran tset when errn=1e-3 cross=last from=$&ts to=$&te
  if tset < ts
    echo "settle: no 0.1% crossing in clock $&k"
    let fail = 1
  end
* slewing: the pair's differential input beyond 60 mV, where one side holds over 80% of the tail
  let vidmax = 0
  meas tran vidmax max avid from=$&ts to=$&te
  let tsl = ts
  if vidmax > 0.06
    meas tran tsl when avid=0.06 cross=last from=$&ts to=$&te
  end
  let t_ns = (tset - ts)*1e9
  let s_ns = (tsl - ts)*1e9
  if t_ns > tworst
    let tworst = t_ns
    let sworst = s_ns
    let lworst = t_ns - s_ns
  end
  let k = k + 1
end

let idd = -mean(i(vdd))
if tworst <= 0 | sworst < 0 | lworst < 0
  let fail = 1
end
echo "t_ns = $&tworst"
echo "t_slew_ns = $&sworst"
echo "t_lin_ns = $&lworst"
if fail > 0
  echo "settle: failed"
  quit 1
end
quit 0
.endc
.end
