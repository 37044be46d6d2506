int2 settling: 1% of a 0.2 V a side step from the start of phase 2
.include blocks/int2.sp
.include blocks/bias.sp
.include blocks/comparator.sp
.param tclk=1953.125n ts=1.5u vcm_v={vdd/2} a=0.2
.param t7={ts + 7*tclk} t8={ts + 8*tclk}
.param tstop={ts + 9*tclk}

* supply, vcm and references ramp up from 0 v over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
* int2 on a supply of its own, to read its current
vddi vddi 0 pwl(0 0 1u {vdd})
vcm vcm_s 0 pwl(0 0 1u {vcm_v})
rcm vcm_s vcm 50
vrp vrp_s 0 pwl(0 0 1u {vcm_v + 0.2})
rrp vrp_s vrefp 50
vrn vrn_s 0 pwl(0 0 1u {vcm_v - 0.2})
rrn vrn_s vrefn 50

* int1's output: held in its phase 1, steps in its phase 2; +a in clock 7, -a in clock 8
vip ip_s 0 pwl(0 0 1u {vcm_v} {t7 - tclk/4} {vcm_v} {t7 - tclk/4 + 2n} {vcm_v + a}
+ {t8 - tclk/4} {vcm_v + a} {t8 - tclk/4 + 2n} {vcm_v - a})
rip ip_s inp 1k
vin in_s 0 pwl(0 0 1u {vcm_v} {t7 - tclk/4} {vcm_v} {t7 - tclk/4 + 2n} {vcm_v - a}
+ {t8 - tclk/4} {vcm_v - a} {t8 - tclk/4 + 2n} {vcm_v + a})
rin in_s inn 1k

* phases, 2 ns edges through 50 ohm: p1 15n-T/2, p1d 5 ns late, gap 10 ns, p2 to T, p2d 5 ns late
* the complements are the supply ramp minus the phase
vck ck_s 0 pwl(0 0 1u {vdd})
vp1 p1_s 0 pulse(0 {vdd} {ts + 15n} 2n 2n {tclk/2 - 17n} {tclk})
rp1 p1_s p1 50
vp1b p1b_s ck_s pulse(0 {-vdd} {ts + 15n} 2n 2n {tclk/2 - 17n} {tclk})
rp1b p1b_s p1b 50
vp1d p1d_s 0 pulse(0 {vdd} {ts + 20n} 2n 2n {tclk/2 - 17n} {tclk})
rp1d p1d_s p1d 50
vp1db p1db_s ck_s pulse(0 {-vdd} {ts + 20n} 2n 2n {tclk/2 - 17n} {tclk})
rp1db p1db_s p1db 50
vp2 p2_s 0 pulse(0 {vdd} {ts + tclk/2 + 15n} 2n 2n {tclk/2 - 17n} {tclk})
rp2 p2_s p2 50
vp2b p2b_s ck_s pulse(0 {-vdd} {ts + tclk/2 + 15n} 2n 2n {tclk/2 - 17n} {tclk})
rp2b p2b_s p2b 50

* dac phases: dp on even clocks, dn on odd; clock 7 steps up, clock 8 down
vdp dp_s 0 pulse(0 {vdd} {ts + tclk/2 + 20n} 2n 2n {tclk/2 - 17n} {2*tclk})
rdp dp_s dp 50
vdpb dpb_s ck_s pulse(0 {-vdd} {ts + tclk/2 + 20n} 2n 2n {tclk/2 - 17n} {2*tclk})
rdpb dpb_s dpb 50
vdn dn_s 0 pulse(0 {vdd} {ts + 1.5*tclk + 20n} 2n 2n {tclk/2 - 17n} {2*tclk})
rdn dn_s dn 50
vdnb dnb_s ck_s pulse(0 {-vdd} {ts + 1.5*tclk + 20n} 2n 2n {tclk/2 - 17n} {2*tclk})
rdnb dnb_s dnb 50

* bias: ib1 into a copy of ota1's reference diode
xb vdd 0 ib1 ib2 vcmi bias
xd1 ib1 ib1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4

* int2, loaded by the comparator strobed on p1
xdut vddi 0 inp inn vcm vrefp vrefn vcmi ib2 p1 p1b p2 p2b p1d p1db dp dpb dn dnb outp outn int2
xcmp vdd 0 outp outn p1 q qb comparator
xcq q 0 cparasitic c=15f
xcqb qb 0 cparasitic c=15f

.options method=gear reltol=1e-4
.csparam tstop={tstop} ts={ts} tclk={tclk} vsup={vdd} vcm_v={vcm_v} a={a}
.control
save v(outp) v(outn) v(p2) i(vdd) i(vddi) v(vcmi) v(xdut.vgp) v(xdut.vgn)
tran 1n $&tstop 0 5n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
let fail = 0
let tw = 0
let kk = 7
while kk < 9
  let tc0 = $&ts + kk * $&tclk
  let tp2 = -1
  let vf = -9
  let v0 = -9
  let tlo = -1
  let thi = -1
  let half = $&vsup / 2
  let tfrom = tc0 + $&tclk / 2
  let tto = tc0 + $&tclk
  meas tran tp2 when v(p2)=$&half rise=1 from=$&tfrom to=$&tto
  let fa = tc0 + $&tclk - 25n
  let fb = tc0 + $&tclk - 5n
  meas tran vf avg vd from=$&fa to=$&fb
  let pa = tc0 - 25n
  let pb = tc0 - 5n
  meas tran v0 avg vd from=$&pa to=$&pb
  if tp2 < 0
    let fail = 1
  end
  let step = vf - v0
  if abs(abs(step) - 2 * $&a) > 0.2 * $&a
    echo "error: clock $&kk step $&step V differs from 2a"
    let fail = 1
  end
  let tol = 0.01 * abs(step)
  let lo = vf - tol
  let hi = vf + tol
  meas tran tlo when vd=$&lo cross=last from=$&tp2 to=$&fb
  meas tran thi when vd=$&hi cross=last from=$&tp2 to=$&fb
  let tx = tlo
  if thi > tx
    let tx = thi
  end
  if tx < 0
    echo "error: clock $&kk never crosses its 1% band"
    let fail = 1
  end
  let tk = (tx - tp2) * 1e9
  if tk > tw
    let tw = tk
  end
  if kk = 7
    let t_up = tk
    let s_up = step
  else
    let t_dn = tk
    let s_dn = step
  end
  let kk = kk + 1
end
let ia = $&ts + 6 * $&tclk
let ib = $&ts + 8 * $&tclk
let idd = 1
let idi = 1
meas tran idd avg i(vdd) from=$&ia to=$&ib
meas tran idi avg i(vddi) from=$&ia to=$&ib
if idd > 0 or idi > 0
  echo "error: supply current out of sense"
  let fail = 1
end
let vcmf = -1
let vomin = -1
let vomax = -1
meas tran vcmf avg vc from=$&fa to=$&fb
let vo = v(outp)
meas tran vomin min vo from=$&ia to=$&tstop
meas tran vomax max vo from=$&ia to=$&tstop
let vo = v(outn)
let vnmin = -1
let vnmax = -1
meas tran vnmin min vo from=$&ia to=$&tstop
meas tran vnmax max vo from=$&ia to=$&tstop
let vomin = min(vomin, vnmin)
let vomax = max(vomax, vnmax)
if abs(vcmf - $&vcm_v) > 30m
  echo "error: settled output common mode off vcm"
  let fail = 1
end
if vomin < 0.1 or vomax > $&vsup - 0.1 or vnmin < 0
  echo "error: an output reaches a rail"
  let fail = 1
end
if fail > 0
  quit 1
end
let iua = -idd * 1e6
let iui = -idi * 1e6
echo "t_ns = $&tw"
echo "t_up_ns = $&t_up"
echo "t_dn_ns = $&t_dn"
echo "step_up_v = $&s_up"
echo "step_dn_v = $&s_dn"
echo "out_cm_v = $&vcmf"
echo "out_min_v = $&vomin"
echo "out_max_v = $&vomax"
echo "i_int2_ua = $&iui"
echo "i_rest_ua = $&iua"
quit 0
.endc
.end
