ota1_gain: OTA1's differential DC gain inside int1, held in phase 2, against a clocked transient
.include blocks/int1.sp

* each source: dc = phase 2 held with dp on (op, ac); pwl = power-up and clocks (transient)
* transient: x = 0, dn on even clocks and dp on odd ones, cycle origin mid phase 1
.param tclk=1953.125n t0=2u vcm_v={vdd/2} fs_v=0.4 nclk=10
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vcm vcm_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
rcm vcm_s vcm 50
vrp vrp_s 0 dc {vcm_v + fs_v/2} ac 0.5 pwl(0 0 1u {vcm_v + fs_v/2})
rrp vrp_s vrefp 50
vrn vrn_s 0 dc {vcm_v - fs_v/2} ac 0.5 180 pwl(0 0 1u {vcm_v - fs_v/2})
rrn vrn_s vrefn 50
vcmi vcmi_s 0 dc 0.3 pwl(0 0 1u 0.3)
rcmi vcmi_s vcmi 50
* bias block's sink
iib ib 0 dc 5u pwl(0 0 1u 5u)
vip ip_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
rip ip_s inp 1k
vin in_s 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
rin in_s inn 1k
vtp tinp 0 dc {vcm_v} pwl(0 0 1u {vcm_v})
vtn tinn 0 dc {vcm_v} pwl(0 0 1u {vcm_v})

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

* op holding (review R3): the virtual grounds and cmc see only capacitors and gates when held.
* each is tied through a noiseless resistor to its transient level, referred to the outputs by a
* battery so that OTA1's own offset cannot drive it to a rail: vg = out + (vg - out)tran and
* cmc = mean(out) + (cmc - mean(out))tran, the DC law of the clocked integrator and CMFB.
* 1 Tohm in the transient; for op and ac 100 Mohm (1 Gohm for the output-sensing pair, which
* would otherwise load the outputs): the pair's gate leakage (~0.1-0.3 nA a side, most at ff_hot)
* moves a teraohm hold by volts and lands op on the rail solution. a first op measures what the
* leakage still moves each held node and the batteries take it out before the op that is checked
vbgp hgp u1p 0
rhgp hgp xdut.vgp 1e12 noisy=0
vbgn hgn u1n 0
rhgn hgn xdut.vgn 1e12 noisy=0
rmp u1p mid 1e12 noisy=0
rmn u1n mid 1e12 noisy=0
vbc hc mid 0
rhc hc xdut.cmc 1e12 noisy=0
* the held op has a second solution with the pair cut off and the outputs at vdd
.nodeset v(xdut.vgp)=0.3 v(xdut.vgn)=0.3 v(u1p)={vcm_v} v(u1n)={vcm_v}

.options method=gear gmin=1e-15
.csparam tstop={t0 + nclk*tclk - 500n}
.csparam tclk={tclk}
.csparam t0={t0}
.csparam nclk={nclk}
.csparam vddv={vdd}
.control
let fail = 0

* clocked transient: levels at the end of the last phase 2 (a dp clock)
save v(u1p) v(u1n) v(xdut.vgp) v(xdut.vgn) v(xdut.cmc) v(mid) i(vdd)
tran 1n $&tstop 0 5n
let th = t0 + (nclk - 1)*tclk + 1370e-9
let tr_op = -99
let tr_on = -99
let tr_gp = -99
let tr_gn = -99
let tr_cmc = -99
meas tran tr_op find v(u1p) at=$&th
meas tran tr_on find v(u1n) at=$&th
meas tran tr_gp find v(xdut.vgp) at=$&th
meas tran tr_gn find v(xdut.vgn) at=$&th
meas tran tr_cmc find v(xdut.cmc) at=$&th
if tr_op < 0 | tr_on < 0 | tr_gp < 0 | tr_gn < 0 | tr_cmc < 0
  echo "ota1_gain: transient levels not measured"
  quit 1
end
let b_gp = tr_gp - tr_op
let b_gn = tr_gn - tr_on
let b_c = tr_cmc - (tr_op + tr_on)/2
alter vbgp dc = b_gp
alter vbgn dc = b_gn
alter vbc dc = b_c
alter rhgp = 1e8
alter rhgn = 1e8
alter rmp = 1e9
alter rmn = 1e9
alter rhc = 1e8
set s_op = "$&tr_op"
set s_on = "$&tr_on"
set s_gp = "$&tr_gp"
set s_gn = "$&tr_gn"
set s_cmc = "$&tr_cmc"
set s_bgp = "$&b_gp"
set s_bgn = "$&b_gn"
set s_bc = "$&b_c"

* held phase 2: operating point against the transient; one leakage correction of the holds
op
* the leakage's shift of a hold is the held node's error less that of the node its battery sits on
let b = $s_bgp - (v(xdut.vgp) - $s_gp) + (v(u1p) - $s_op)
alter vbgp dc = b
let b = $s_bgn - (v(xdut.vgn) - $s_gn) + (v(u1n) - $s_on)
alter vbgn dc = b
let b = $s_bc - (v(xdut.cmc) - $s_cmc) + ((v(u1p) + v(u1n))/2 - ($s_op + $s_on)/2)
alter vbc dc = b
op
let d1 = abs(v(u1p) - $s_op)
let d2 = abs(v(u1n) - $s_on)
let d3 = abs(v(xdut.vgp) - $s_gp)
let d4 = abs(v(xdut.vgn) - $s_gn)
let d5 = abs(v(xdut.cmc) - $s_cmc)
let dmax = d1
if d2 > dmax
  let dmax = d2
end
if d3 > dmax
  let dmax = d3
end
if d4 > dmax
  let dmax = d4
end
if d5 > dmax
  let dmax = d5
end
let op_op = v(u1p)
let op_on = v(u1n)
let op_gp = v(xdut.vgp)
let op_cmc = v(xdut.cmc)
echo "tran_outp_v = $s_op"
echo "op_outp_v = $&op_op"
echo "tran_outn_v = $s_on"
echo "op_outn_v = $&op_on"
echo "tran_vg_v = $s_gp"
echo "op_vg_v = $&op_gp"
echo "tran_cmc_v = $s_cmc"
echo "op_cmc_v = $&op_cmc"
let dmax_mv = dmax*1e3
echo "op_check_mv = $&dmax_mv"
if dmax > 0.02
  echo "ota1_gain: operating point differs from the transient by over 20 mV"
  let fail = 1
end
if op_op < 0.1 | op_on < 0.1 | op_op > vddv - 0.1 | op_on > vddv - 0.1
  echo "ota1_gain: an OTA output sits at a rail"
  let fail = 1
end
let idd = -i(vdd)
let idd_ua = idd*1e6
echo "idd_held_ua = $&idd_ua"

* gain: OTA1's output over its own differential input, with the whole integrator load
ac dec 10 1 100k
let a = (v(u1p) - v(u1n))/(v(xdut.vgn) - v(xdut.vgp))
let adb = db(a)
let dc_gain_db = -999
meas ac dc_gain_db find adb at=10
if dc_gain_db < 0 | dc_gain_db > 150
  echo "ota1_gain: gain not measured"
  let fail = 1
end
echo "dc_gain_db = $&dc_gain_db"
if fail > 0
  echo "ota1_gain: failed"
  quit 1
end
quit 0
.endc
.end
