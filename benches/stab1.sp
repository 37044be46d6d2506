stab1: ota1 loop gain in both phases, differential and common mode, with int1's network and int2's load
.include blocks/int1.sp
.include blocks/bias.sp
.include benches/int1_bench.inc
.param tclk=1953.125n t0=2u vcm_v={vdd/2} fs_v=0.4 held=0 nclk=10

* clocked run: the real int1, x = 0 (as ota1_gain); held = 0, so op and ac see this copy unpowered,
* and it sets the levels the holds must match
rip vcm inp 1k
rin vcm inn 1k

* ---- ac: one copy held in each phase, switches static; supply, vcm, references dc ----
vdda vdda 0 {vdd}
vcma vcma_s 0 {vcm_v}
rcma vcma_s vcma 50
vrpa vrpa_s 0 {vcm_v + fs_v/2}
rrpa vrpa_s vrpa 50
vrna vrna_s 0 {vcm_v - fs_v/2}
rrna vrna_s vrna 50
ria vcma ina 1k
rib vcma inb 1k
rta vcma ta 1k
rtb vcma tb 1k

* phase 1: p1, sin high; c1 sampling, off the virtual ground; int2's c1' on the outputs
xb1 vdda 0 ib11 ib21 vcmi1 bias
xd21 ib21 ib21 vdda vdda sg13_lv_pmos w=8u l=1u ng=2
xo1 vdda 0 a1n a1p o1p o1n ib11 c1y vbcm1 vdda 0 0 vdda ota1
xn1 vdda 0 ina inb ta tb vcma vrpa vrna vcmi1 vdda 0 0 vdda vdda 0 0 vdda 0 vdda 0 vdda 0 vdda
+ o1p o1n g1p g1n c1x vbcm1 int1net
xl1 vdda 0 o1p o1n vcma vcmi1 vdda 0 vdda 0 int2in

* phase 2: p2, dp high; c1 on the virtual ground with the dac; int2's input open
xb2 vdda 0 ib12 ib22 vcmi2 bias
xd22 ib22 ib22 vdda vdda sg13_lv_pmos w=8u l=1u ng=2
xo2 vdda 0 a2n a2p o2p o2n ib12 c2y vbcm2 vdda 0 0 vdda ota1
xn2 vdda 0 ina inb ta tb vcma vrpa vrna vcmi2 0 vdda vdda 0 0 vdda 0 vdda 0 vdda vdda 0 0 vdda
+ o2p o2n g2p g2n c2x vbcm2 int1net
xl2 vdda 0 o2p o2n vcma vcmi2 0 vdda 0 vdda int2in

* wiring of the drawn int1, from its extraction (signoff extract, C only): each net's total with the
* coupling to its other side counted twice, the larger side on both, rounded up. int1net and ota1 are the
* schematic here, since the loop opens between them, so without these the margins would be those
* of an undrawn block
.subckt int1wires vss vgp vgn outp outn cmc tp tn bp bn d1n d1p za zb tail s3n s3p dcm vbc vbl vbcm
+ e1n e1p ga gb
xwvgp vgp vss cparasitic c=205f
xwvgn vgn vss cparasitic c=205f
xwoutp outp vss cparasitic c=255f
xwoutn outn vss cparasitic c=255f
xwcmc cmc vss cparasitic c=120f
xwtp tp vss cparasitic c=110f
xwtn tn vss cparasitic c=110f
xwbp bp vss cparasitic c=190f
xwbn bn vss cparasitic c=190f
xwd1n d1n vss cparasitic c=120f
xwd1p d1p vss cparasitic c=120f
xwza za vss cparasitic c=35f
xwzb zb vss cparasitic c=35f
xwtail tail vss cparasitic c=255f
xws3n s3n vss cparasitic c=90f
xws3p s3p vss cparasitic c=90f
xwdcm dcm vss cparasitic c=170f
xwvbc vbc vss cparasitic c=145f
xwvbl vbl vss cparasitic c=380f
xwvbcm vbcm vss cparasitic c=135f
xwe1n e1n vss cparasitic c=55f
xwe1p e1p vss cparasitic c=55f
xwga ga vss cparasitic c=90f
xwgb gb vss cparasitic c=90f
.ends
xw1 0 g1p g1n o1p o1n c1x xn1.tp xn1.tn xn1.bp xn1.bn xo1.d1n xo1.d1p xo1.za xo1.zb xo1.tail
+ xo1.s3n xo1.s3p xo1.dcm xo1.vbc xo1.vbl vbcm1 xo1.e1n xo1.e1p xo1.ga xo1.gb int1wires
xw2 0 g2p g2n o2p o2n c2x xn2.tp xn2.tn xn2.bp xn2.bn xo2.d1n xo2.d1p xo2.za xo2.zb xo2.tail
+ xo2.s3n xo2.s3p xo2.dcm xo2.vbc xo2.vbl vbcm2 xo2.e1n xo2.e1p xo2.ga xo2.gb int1wires

* dc holds, noiseless (review R3): the pair's gate leakage (~0.1-0.3 nA a side) would move a
* teraohm hold by volts, so 100 Mohm to a level (pole ~300 Hz with c2) and 10 Gohm to the output
* for the differential dc law; cmc 1 Gohm to a level and 2 Gohm to each output (negative cm feedback
* at dc). levels come from the clocked run, corrected once for what the leakage moves them by
vh1p h1p 0 0.3
vh1n h1n 0 0.3
vh2p h2p 0 0.3
vh2n h2n 0 0.3
rh1p g1p h1p 1e8 noisy=0
rh1n g1n h1n 1e8 noisy=0
rh2p g2p h2p 1e8 noisy=0
rh2n g2n h2n 1e8 noisy=0
rf1p g1p o1p 1e10 noisy=0
rf1n g1n o1n 1e10 noisy=0
rf2p g2p o2p 1e10 noisy=0
rf2n g2n o2n 1e10 noisy=0
vhc1 hc1 0 0.35
vhc2 hc2 0 0.35
rhc1 c1x hc1 1e9 noisy=0
rc1p c1x o1p 2e9 noisy=0
rc1n c1x o1n 2e9 noisy=0
rhc2 c2x hc2 1e9 noisy=0
rc2p c2x o2p 2e9 noisy=0
rc2n c2x o2n 2e9 noisy=0

* loop breaks between int1net and ota1: voltage in series (ota side minus network side),
* current into the network side; middlebrook's two runs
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
.nodeset v(o1p)={vcm_v} v(o1n)={vcm_v} v(o2p)={vcm_v} v(o2n)={vcm_v} v(g1p)=0.3 v(g1n)=0.3 v(g2p)=0.3 v(g2n)=0.3

.options method=gear reltol=1e-4
.csparam tstop={t0 + (nclk - 1)*tclk + 1400n}
.csparam t0={t0}
.csparam tclk={tclk}
.csparam nclk={nclk}
.csparam vsup={vdd}
.control
let fail = 0

* clocked run: levels over the last 20 ns of phase 1 and of phase 2 (a dp clock) of the last clock
save v(xdut.vgp) v(xdut.vgn) v(xdut.cmc) v(u1p) v(u1n)
tran 1n $&tstop 0 5n
let kl = nclk - 1
let e1b = t0 + kl*tclk + 395n
let e1a = e1b - 20n
let e2b = t0 + kl*tclk + 1371n
let e2a = e2b - 20n
let vt1p = -1
let vt1n = -1
let ct1 = -1
let ot1 = -1
let vt2p = -1
let vt2n = -1
let ct2 = -1
let ot2 = -1
let ocm = (v(u1p) + v(u1n))/2
meas tran vt1p avg v(xdut.vgp) from=$&e1a to=$&e1b
meas tran vt1n avg v(xdut.vgn) from=$&e1a to=$&e1b
meas tran ct1 avg v(xdut.cmc) from=$&e1a to=$&e1b
meas tran ot1 avg ocm from=$&e1a to=$&e1b
meas tran vt2p avg v(xdut.vgp) from=$&e2a to=$&e2b
meas tran vt2n avg v(xdut.vgn) from=$&e2a to=$&e2b
meas tran ct2 avg v(xdut.cmc) from=$&e2a to=$&e2b
meas tran ot2 avg ocm from=$&e2a to=$&e2b
if vt1p < 0 | vt1n < 0 | ct1 < 0 | ot1 < 0 | vt2p < 0 | vt2n < 0 | ct2 < 0 | ot2 < 0
  echo "stab1: clocked run failed"
  quit 1
end
set s_vt1p = "$&vt1p"
set s_vt1n = "$&vt1n"
set s_vt2p = "$&vt2p"
set s_vt2n = "$&vt2n"
set s_ct1 = "$&ct1"
set s_ct2 = "$&ct2"
set s_ot1 = "$&ot1"
set s_ot2 = "$&ot2"

* hold levels: vg = (h + out/100)/1.01 lands on vt when out = ot; cmc = (h + out_cm)/2 lands on ct
let h = vt1p + (vt1p - ot1)*0.01
alter vh1p dc = h
set s_h1p = "$&h"
let h = vt1n + (vt1n - ot1)*0.01
alter vh1n dc = h
set s_h1n = "$&h"
let h = vt2p + (vt2p - ot2)*0.01
alter vh2p dc = h
set s_h2p = "$&h"
let h = vt2n + (vt2n - ot2)*0.01
alter vh2n dc = h
set s_h2n = "$&h"
let h = 2*ct1 - ot1
alter vhc1 dc = h
set s_hc1 = "$&h"
let h = 2*ct2 - ot2
alter vhc2 dc = h
set s_hc2 = "$&h"

save all
* one leakage correction: a first op measures what the leakage moves each hold by (the held node's
* error less its share of the outputs' error) and the hold's level takes it out
op
let e = v(g1p) - $s_vt1p - (v(o1p) - $s_ot1)/101
let h = $s_h1p - 1.01*e
alter vh1p dc = h
let e = v(g1n) - $s_vt1n - (v(o1n) - $s_ot1)/101
let h = $s_h1n - 1.01*e
alter vh1n dc = h
let e = v(g2p) - $s_vt2p - (v(o2p) - $s_ot2)/101
let h = $s_h2p - 1.01*e
alter vh2p dc = h
let e = v(g2n) - $s_vt2n - (v(o2n) - $s_ot2)/101
let h = $s_h2n - 1.01*e
alter vh2n dc = h
let e = v(c1x) - $s_ct1 - ((v(o1p) + v(o1n))/2 - $s_ot1)/2
let h = $s_hc1 - 2*e
alter vhc1 dc = h
let e = v(c2x) - $s_ct2 - ((v(o2p) + v(o2n))/2 - $s_ot2)/2
let h = $s_hc2 - 2*e
alter vhc2 dc = h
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
let oa1 = (vo1p + vo1n)/2
let oa2 = (vo2p + vo2n)/2
echo "vg_p1_tran_v = $s_vt1p $s_vt1n"
echo "vg_p1_op_v = $&va1p $&va1n"
echo "vg_p2_tran_v = $s_vt2p $s_vt2n"
echo "vg_p2_op_v = $&va2p $&va2n"
echo "cmc_tran_v = $s_ct1 $s_ct2"
echo "cmc_op_v = $&ca1 $&ca2"
echo "outcm_tran_v = $s_ot1 $s_ot2"
echo "outcm_op_v = $&oa1 $&oa2"
let dv = abs(va1p - $s_vt1p)
let dv = max(dv, abs(va1n - $s_vt1n))
let dv = max(dv, abs(va2p - $s_vt2p))
let dv = max(dv, abs(va2n - $s_vt2n))
let dv = max(dv, abs(ca1 - $s_ct1))
let dv = max(dv, abs(ca2 - $s_ct2))
let dv = max(dv, abs(oa1 - $s_ot1))
let dv = max(dv, abs(oa2 - $s_ot2))
let dv_mv = dv*1e3
echo "op_check_mv = $&dv_mv"
if dv > 20m
  echo "stab1: the held operating point differs from the clocked run by over 20 mV"
  let fail = 1
end
let olo = 0.15
let ohi = vsup - 0.15
if min(min(vo1p, vo1n), min(vo2p, vo2n)) < olo | max(max(vo1p, vo1n), max(vo2p, vo2n)) > ohi
  echo "stab1: an ota output sits at a rail"
  let fail = 1
end
let ib_ua = -i(vdda)*1e6
echo "idd_held_ua = $&ib_ua"
set s_fail = "$&fail"

* run 1: voltage injection, differential at the virtual grounds, common mode at cmc
alter vz1p acmag = 0.5
alter vz1n acmag = -0.5
alter vz1c acmag = 1
alter vz2p acmag = 0.5
alter vz2n acmag = -0.5
alter vz2c acmag = 1
ac dec 40 1k 1g
let tv1 = -(v(g1p) - v(g1n))/(v(a1p) - v(a1n))
let tv2 = -(v(g2p) - v(g2n))/(v(a2p) - v(a2n))
let tvc1 = -v(c1x)/v(c1y)
let tvc2 = -v(c2x)/v(c2y)
set runv = $curplot

* run 2: current injection into the network side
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
let ti1 = (1 - iy1)/iy1
let iy2 = -(i(vz2p) - i(vz2n))
let ti2 = (1 - iy2)/iy2
let iyc1 = -i(vz1c)
let tic1 = (1 - iyc1)/iyc1
let iyc2 = -i(vz2c)
let tic2 = (1 - iyc2)/iyc2
let tv1 = {$runv}.tv1
let tv2 = {$runv}.tv2
let tvc1 = {$runv}.tvc1
let tvc2 = {$runv}.tvc2

* middlebrook: t = (tv ti - 1)/(tv + ti + 2)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tc1 = (tvc1*tic1 - 1)/(tvc1 + tic1 + 2)
let tc2 = (tvc2*tic2 - 1)/(tvc2 + tic2 + 2)
let g1 = db(t1)
let g2 = db(t2)
let gc1 = db(tc1)
let gc2 = db(tc2)
let ph1 = 180/pi*cph(t1)
let ph2 = 180/pi*cph(t2)
let phc1 = 180/pi*cph(tc1)
let phc2 = 180/pi*cph(tc2)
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
meas ac a1 find g1 at=10k
meas ac a2 find g2 at=10k
meas ac ac1 find gc1 at=10k
meas ac ac2 find gc2 at=10k
meas ac f1 when g1=0 fall=1
meas ac f2 when g2=0 fall=1
meas ac fc1 when gc1=0 fall=1
meas ac fc2 when gc2=0 fall=1
meas ac pm1 find ph1 when g1=0 fall=1
meas ac pm2 find ph2 when g2=0 fall=1
meas ac pmc1 find phc1 when gc1=0 fall=1
meas ac pmc2 find phc2 when gc2=0 fall=1
let fail = $s_fail
if f1 < 0 | f2 < 0 | fc1 < 0 | fc2 < 0
  echo "stab1: a loop has no unity-gain crossing"
  let fail = 1
end
if a1 < 20 | a2 < 20 | ac1 < 10 | ac2 < 10
  echo "stab1: low-frequency loop gain out of sense"
  let fail = 1
end
* margin: the unwrapped phase at the crossing taken into (-360, 0], plus 180
let pm1 = 180 + pm1 - 360*ceil(pm1/360)
let pm2 = 180 + pm2 - 360*ceil(pm2/360)
let pmc1 = 180 + pmc1 - 360*ceil(pmc1/360)
let pmc2 = 180 + pmc2 - 360*ceil(pmc2/360)
let pm = min(pm1, pm2)
let pmc = min(pmc1, pmc2)
let f1 = f1/1e6
let f2 = f2/1e6
let fc1 = fc1/1e6
let fc2 = fc2/1e6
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
echo "t10k_p1_db = $&a1"
echo "t10k_p2_db = $&a2"
echo "cm_t10k_p1_db = $&ac1"
echo "cm_t10k_p2_db = $&ac2"
if fail > 0
  echo "stab1: failed"
  quit 1
end
quit 0
.endc
.end
