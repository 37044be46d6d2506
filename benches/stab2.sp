stab2: ota2 loop gain in both phases, differential and common mode
.include blocks/int2.sp
.include blocks/ota2.sp
.include blocks/cmfb.sp
.include blocks/bias.sp
.include blocks/comparator.sp
.param tclk=1953.125n ts=1.5u vcm_v={vdd/2} ntr=12
.param tstop={ts + ntr*tclk}

* int2's network around ota2 with the loop opened at the ota inputs and at cmc (mirrors blocks/int2.sp)
.subckt int2open vdd vss inp inn vcm vrefp vrefn vcmi ib p1 p1b p2 p2b p1d p1db dp dpb dn dnb outp outn
+ vgp vgn gp gn cmcx cmcy
xota vdd vss gn gp outp outn ib cmcy vbcm ota2
xcmfb vdd vss outp outn vcm vbcm cmcx p1 p1b p2 p2b cmfb
xc1p tp bp cap_cmim w=18.2u l=18.2u
xc1n tn bn cap_cmim w=18.2u l=18.2u
xc2p1 vgp outp cap_cmim w=18.2u l=18.2u
xc2p2 vgp outp cap_cmim w=18.2u l=18.2u
xc2n1 vgn outn cap_cmim w=18.2u l=18.2u
xc2n2 vgn outn cap_cmim w=18.2u l=18.2u
xmt1p tp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xmt2p tp p2 vgp vss sg13_lv_nmos w=1u l=0.13u
xmt1n tn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xmt2n tn p2 vgn vss sg13_lv_nmos w=1u l=0.13u
xmspn bp p1d inp vss sg13_lv_nmos w=1u l=0.13u
xmspp bp p1db inp vdd sg13_lv_pmos w=2u l=0.13u
xmsnn bn p1d inn vss sg13_lv_nmos w=1u l=0.13u
xmsnp bn p1db inn vdd sg13_lv_pmos w=2u l=0.13u
xmdppn bp dp vrefp vss sg13_lv_nmos w=1u l=0.13u
xmdppp bp dpb vrefp vdd sg13_lv_pmos w=2u l=0.13u
xmdpnn bn dp vrefn vss sg13_lv_nmos w=1u l=0.13u
xmdpnp bn dpb vrefn vdd sg13_lv_pmos w=2u l=0.13u
xmdnpn bp dn vrefn vss sg13_lv_nmos w=1u l=0.13u
xmdnpp bp dnb vrefn vdd sg13_lv_pmos w=2u l=0.13u
xmdnnn bn dn vrefp vss sg13_lv_nmos w=1u l=0.13u
xmdnnp bn dnb vrefp vdd sg13_lv_pmos w=2u l=0.13u
xcpvgp vgp vss cparasitic c=10f
xcpvgn vgn vss cparasitic c=10f
xcpoutp outp vss cparasitic c=15f
xcpoutn outn vss cparasitic c=15f
xcpbp bp vss cparasitic c=10f
xcpbn bn vss cparasitic c=10f
.ends

* clocked run: int2 itself, a = 0, dp and dn alternating; sets the levels the holds must match
vddt vddt 0 pwl(0 0 1u {vdd})
vcmt vcmt_s 0 pwl(0 0 1u {vcm_v})
rcmt vcmt_s vcmt 50
vrpt vrpt_s 0 pwl(0 0 1u {vcm_v + 0.2})
rrpt vrpt_s vrpt 50
vrnt vrnt_s 0 pwl(0 0 1u {vcm_v - 0.2})
rrnt vrnt_s vrnt 50
vipt ipt_s 0 pwl(0 0 1u {vcm_v})
ript ipt_s ipt 1k
vint int_s 0 pwl(0 0 1u {vcm_v})
rint int_s int 1k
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
vdp dp_s 0 pulse(0 {vdd} {ts + tclk/2 + 20n} 2n 2n {tclk/2 - 17n} {2*tclk})
rdp dp_s dp 50
vdpb dpb_s ck_s pulse(0 {-vdd} {ts + tclk/2 + 20n} 2n 2n {tclk/2 - 17n} {2*tclk})
rdpb dpb_s dpb 50
vdn dn_s 0 pulse(0 {vdd} {ts + 1.5*tclk + 20n} 2n 2n {tclk/2 - 17n} {2*tclk})
rdn dn_s dn 50
vdnb dnb_s ck_s pulse(0 {-vdd} {ts + 1.5*tclk + 20n} 2n 2n {tclk/2 - 17n} {2*tclk})
rdnb dnb_s dnb 50
xbt vddt 0 ib1t ib2t vcmit bias
xd1t ib1t ib1t vddt vddt sg13_lv_pmos w=16u l=1u ng=4
xt vddt 0 ipt int vcmt vrpt vrnt vcmit ib2t p1 p1b p2 p2b p1d p1db dp dpb dn dnb otp otn int2
xcmpt vddt 0 otp otn p1 qt qbt comparator

* ac: one copy held in each phase, switches static; supply, vcm and references dc through 50 ohm
vdda vdda 0 {vdd}
vcma vcma_s 0 {vcm_v}
rcma vcma_s vcma 50
vrpa vrpa_s 0 {vcm_v + 0.2}
rrpa vrpa_s vrpa 50
vrna vrna_s 0 {vcm_v - 0.2}
rrna vrna_s vrna 50
ria vcma ia 1k
rib vcma ib 1k
xba vdda 0 ib1a ib2a vcmia bias
xd1a ib1a ib1a vdda vdda sg13_lv_pmos w=16u l=1u ng=4
xba2 vdda 0 ib1b ib2b vcmib bias
xd1b ib1b ib1b vdda vdda sg13_lv_pmos w=16u l=1u ng=4

* phase 1: p1, p1d high; comparator inputs loaded in reset (a latch held at balance is no fair load)
x1 vdda 0 ia ib vcma vrpa vrna vcmia ib2a vdda 0 0 vdda vdda 0 0 vdda 0 vdda o1p o1n
+ g1p g1n a1p a1n c1x c1y int2open
xcmp1 vdda 0 o1p o1n 0 q1 qb1 comparator
* phase 2: p2 and dp high
x2 vdda 0 ia ib vcma vrpa vrna vcmib ib2b 0 vdda vdda 0 0 vdda vdda 0 0 vdda o2p o2n
+ g2p g2n a2p a2n c2x c2y int2open
xcmp2 vdda 0 o2p o2n 0 q2 qb2 comparator

* dc holds, noiseless: the input pair's gate leakage (~10-40 pa a side) would move a teraohm hold
* by volts, so 100 mohm to vcmi (pole ~1 khz) and 10 gohm across c2'; cmc halfway between the
* outputs' mean and a level set from the clocked run, so the output common mode lands at vcm
.param vh=0.12
rh1p g1p vcmia 1e8 noisy=0
rh1n g1n vcmia 1e8 noisy=0
rh2p g2p vcmib 1e8 noisy=0
rh2n g2n vcmib 1e8 noisy=0
rf1p g1p o1p 1e10 noisy=0
rf1n g1n o1n 1e10 noisy=0
rf2p g2p o2p 1e10 noisy=0
rf2n g2n o2n 1e10 noisy=0
vh1 h1 0 {vh}
rh1 c1x h1 5e9 noisy=0
rc1p c1x o1p 1e10 noisy=0
rc1n c1x o1n 1e10 noisy=0
vh2 h2 0 {vh}
rh2 c2x h2 5e9 noisy=0
rc2p c2x o2p 1e10 noisy=0
rc2n c2x o2n 1e10 noisy=0

* loop breaks: voltage in series (gate side minus network side), current into the network side
vz1p a1p g1p dc 0 ac 0
vz1n a1n g1n dc 0 ac 0
vz1c c1y c1x dc 0 ac 0
iz1p 0 g1p dc 0 ac 0
iz1n 0 g1n dc 0 ac 0
iz1c 0 c1x dc 0 ac 0
vz2p a2p g2p dc 0 ac 0
vz2n a2n g2n dc 0 ac 0
vz2c c2y c2x dc 0 ac 0
iz2p 0 g2p dc 0 ac 0
iz2n 0 g2n dc 0 ac 0
iz2c 0 c2x dc 0 ac 0

.options method=gear reltol=1e-4 chgtol=1e-15
.csparam tstop={tstop} ts={ts} tclk={tclk} vsup={vdd} vcm_v={vcm_v} ntr={ntr}
.control
let fail = 0

* clocked run: levels at the end of phase 1 and phase 2 of the last clock
save v(xt.vgp) v(xt.vgn) v(xt.cmc) v(otp) v(otn)
tran 2n $&tstop 0 10n
let kl = $&ntr - 1
let e1a = $&ts + kl * $&tclk + $&tclk / 2 - 25n
let e1b = e1a + 20n
let e2a = $&ts + $&ntr * $&tclk - 25n
let e2b = e2a + 20n
let vt1p = -1
let vt1n = -1
let ct1 = -1
let vt2p = -1
let vt2n = -1
let ct2 = -1
let oct = -1
meas tran vt1p avg v(xt.vgp) from=$&e1a to=$&e1b
meas tran vt1n avg v(xt.vgn) from=$&e1a to=$&e1b
meas tran ct1 avg v(xt.cmc) from=$&e1a to=$&e1b
meas tran vt2p avg v(xt.vgp) from=$&e2a to=$&e2b
meas tran vt2n avg v(xt.vgn) from=$&e2a to=$&e2b
meas tran ct2 avg v(xt.cmc) from=$&e2a to=$&e2b
let ocm = (v(otp) + v(otn)) / 2
meas tran oct avg ocm from=$&e2a to=$&e2b
if ct1 < 0 or ct2 < 0 or vt1p < 0 or vt2p < 0 or oct < 0
  echo "error: clocked run failed"
  quit 1
end
set vt1p = "$&vt1p"
set vt1n = "$&vt1n"
set vt2p = "$&vt2p"
set vt2n = "$&vt2n"
set ct1 = "$&ct1"
set ct2 = "$&ct2"
set oct = "$&oct"

* cmc hold level: twice the clocked cmc less vcm, then trimmed by the output common mode's error.
* the cmc switches' junction leakage (tens of pA hot) drops across the 2.5 Gohm hold, and the
* CMFB's gain turns that into 0.1 V at the outputs; a step of vh moves the outputs by about -1:1
let vhx = 2 * $ct2 - $&vcm_v
set s_vh1 = "$&vhx"
set s_vh2 = "$&vhx"
save all
repeat 3
  alter vh1 dc = $s_vh1
  alter vh2 dc = $s_vh2
  op
  let vhn1 = $s_vh1 + (v(o1p) + v(o1n)) / 2 - $oct
  let vhn2 = $s_vh2 + (v(o2p) + v(o2n)) / 2 - $oct
  set s_vh1 = "$&vhn1"
  set s_vh2 = "$&vhn2"
end
alter vh1 dc = $s_vh1
alter vh2 dc = $s_vh2
op
let va1p = v(g1p)
let va1n = v(g1n)
let va2p = v(g2p)
let va2n = v(g2n)
let ca1 = v(c1x)
let ca2 = v(c2x)
let vo1p = v(o1p)
let vo1n = v(o1n)
let vo2p = v(o2p)
let vo2n = v(o2n)
echo "op: vg_ac_p1_v = $&va1p $&va1n, vg_tran_p1_v = $vt1p $vt1n"
echo "op: vg_ac_p2_v = $&va2p $&va2n, vg_tran_p2_v = $vt2p $vt2n"
echo "op: cmc_ac_v = $&ca1 $&ca2, cmc_tran_v = $ct1 $ct2"
echo "op: out_ac_v = $&vo1p $&vo1n $&vo2p $&vo2n, out_cm_tran_v = $oct"
let dv = 0
let dv = max(dv, abs(va1p - $vt1p))
let dv = max(dv, abs(va1n - $vt1n))
let dv = max(dv, abs(va2p - $vt2p))
let dv = max(dv, abs(va2n - $vt2n))
let dv = max(dv, abs(ca1 - $ct1))
let dv = max(dv, abs(ca2 - $ct2))
let dv = max(dv, abs((vo1p + vo1n) / 2 - $oct))
let dv = max(dv, abs((vo2p + vo2n) / 2 - $oct))
echo "op: largest difference from the clocked run = $&dv V"
if dv > 20m
  echo "error: the ac operating point differs from the clocked run by more than 20 mV"
  let fail = 1
end
let olo = 0.15
let ohi = $&vsup - 0.15
if min(min(vo1p, vo1n), min(vo2p, vo2n)) < olo or max(max(vo1p, vo1n), max(vo2p, vo2n)) > ohi
  echo "error: an ota output sits at a rail"
  let fail = 1
end
set fail = "$&fail"

* run 1: voltage injection, differential at the inputs, common mode at cmc
alter vz1p acmag = 0.5
alter vz1n acmag = -0.5
alter vz1c acmag = 1
alter vz2p acmag = 0.5
alter vz2n acmag = -0.5
alter vz2c acmag = 1
ac dec 40 1k 1g
let tv1 = -(v(g1p) - v(g1n)) / (v(a1p) - v(a1n))
let tv2 = -(v(g2p) - v(g2n)) / (v(a2p) - v(a2n))
let tvc1 = -v(c1x) / v(c1y)
let tvc2 = -v(c2x) / v(c2y)
set runv = $curplot

* run 2: current injection
alter vz1p acmag = 0
alter vz1n acmag = 0
alter vz1c acmag = 0
alter vz2p acmag = 0
alter vz2n acmag = 0
alter vz2c acmag = 0
alter iz1p acmag = 0.5
alter iz1n acmag = -0.5
alter iz1c acmag = 1
alter iz2p acmag = 0.5
alter iz2n acmag = -0.5
alter iz2c acmag = 1
ac dec 40 1k 1g
let iy1 = -(i(vz1p) - i(vz1n))
let ti1 = (1 - iy1) / iy1
let iy2 = -(i(vz2p) - i(vz2n))
let ti2 = (1 - iy2) / iy2
let iyc1 = -i(vz1c)
let tic1 = (1 - iyc1) / iyc1
let iyc2 = -i(vz2c)
let tic2 = (1 - iyc2) / iyc2
let tv1 = {$runv}.tv1
let tv2 = {$runv}.tv2
let tvc1 = {$runv}.tvc1
let tvc2 = {$runv}.tvc2

* middlebrook: t = (tv ti - 1) / (tv + ti + 2)
let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let tc1 = (tvc1 * tic1 - 1) / (tvc1 + tic1 + 2)
let tc2 = (tvc2 * tic2 - 1) / (tvc2 + tic2 + 2)
let g1 = db(t1)
let g2 = db(t2)
let gc1 = db(tc1)
let gc2 = db(tc2)
let p1 = 180 / pi * cph(t1)
let p2 = 180 / pi * cph(t2)
let pc1 = 180 / pi * cph(tc1)
let pc2 = 180 / pi * cph(tc2)
let pm1 = -999
let pm2 = -999
let pmc1 = -999
let pmc2 = -999
let f1 = -1
let f2 = -1
let fc1 = -1
let fc2 = -1
let a1 = -999
let a2 = -999
let ac1 = -999
let ac2 = -999
meas ac a1 find g1 at=100k
meas ac a2 find g2 at=100k
meas ac ac1 find gc1 at=100k
meas ac ac2 find gc2 at=100k
meas ac f1 when g1=0 fall=1
meas ac f2 when g2=0 fall=1
meas ac fc1 when gc1=0 fall=1
meas ac fc2 when gc2=0 fall=1
meas ac pm1 find p1 when g1=0 fall=1
meas ac pm2 find p2 when g2=0 fall=1
meas ac pmc1 find pc1 when gc1=0 fall=1
meas ac pmc2 find pc2 when gc2=0 fall=1
if f1 < 0 or f2 < 0 or fc1 < 0 or fc2 < 0
  echo "error: a loop has no unity-gain crossing"
  let fail = 1
end
let fail = $fail
if a1 < 20 or a2 < 20 or ac1 < 10 or ac2 < 10
  echo "error: low-frequency loop gain out of sense"
  let fail = 1
end
* margin: the phase at the crossing taken into (-360, 0]
let pm1 = 180 + pm1 - 360 * ceil(pm1 / 360)
let pm2 = 180 + pm2 - 360 * ceil(pm2 / 360)
let pmc1 = 180 + pmc1 - 360 * ceil(pmc1 / 360)
let pmc2 = 180 + pmc2 - 360 * ceil(pmc2 / 360)
if pm1 > 180 or pm1 < -180 or pm2 > 180 or pm2 < -180 or pmc1 > 180 or pmc1 < -180 or pmc2 > 180 or pmc2 < -180
  echo "error: phase margin out of sense"
  let fail = 1
end
if fail > 0
  quit 1
end
let pm = pm1
if pm2 < pm
  let pm = pm2
end
let pmc = pmc1
if pmc2 < pmc
  let pmc = pmc2
end
let f1 = f1 / 1e6
let f2 = f2 / 1e6
let fc1 = fc1 / 1e6
let fc2 = fc2 / 1e6
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&pmc"
echo "pm_p1_deg = $&pm1"
echo "pm_p2_deg = $&pm2"
echo "cm_pm_p1_deg = $&pmc1"
echo "cm_pm_p2_deg = $&pmc2"
echo "ugf_p1_mhz = $&f1"
echo "ugf_p2_mhz = $&f2"
echo "cm_ugf_p1_mhz = $&fc1"
echo "cm_ugf_p2_mhz = $&fc2"
echo "t100k_p1_db = $&a1"
echo "t100k_p2_db = $&a2"
echo "cm_t100k_p1_db = $&ac1"
echo "cm_t100k_p2_db = $&ac2"
quit 0
.endc
.end
