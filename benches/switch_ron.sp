switch_ron: on-resistance of int1's bottom-plate transmission gates, gates at vdd and 0 (review R10)
.include blocks/int1.sp

* measured through int1's ports on two copies, every node at one level vlev with 1 mV across:
*   copy a (phase 1): sin and scm on: inp -> sampling gate -> bp -> vcm gate -> vcm, so r_a = 2 r_p1
*     (the three sampling gates of a side are equal)
*   copy b (phase 2): sin and dp on: inp -> sampling gate -> bp -> dac gate -> vrefp, r_b = r_p1 + r_p2
* vlev = vcm is the point checked (targets 5 kohm for the dac gate, 20 kohm for a sampling gate);
* a sweep over vcm +- 0.2 V gives the largest value over the bottom plates' range
.param vcm_v={vdd/2}
vdd vdd 0 {vdd}
vl lev 0 {vcm_v}
iba iba 0 5u
ibb ibb 0 5u
vcmi vcmi_s 0 {vdd/4}
rcmi vcmi_s vcmi 50
vhi hi 0 {vdd}

* copy a: 0.5 mV above lev at inp, 0.5 mV below at vcm
va ina lev dc 0.5m
vam vca lev dc -0.5m
xa vdd 0 ina lev lev lev vca lev lev vcmi iba hi 0 0 hi hi 0 hi 0 0 hi 0 hi 0 hi oap oan hi 0 0 hi int1
* copy b: 0.5 mV above lev at inp, 0.5 mV below at vrefp
vb inb lev dc 0.5m
vbm vrb lev dc -0.5m
xb vdd 0 inb lev lev lev lev vrb lev vcmi ibb 0 hi hi 0 hi 0 0 hi 0 hi hi 0 0 hi obp obn hi 0 0 hi int1
* the virtual grounds and cmc touch only gates and capacitors: held for the op, they play no part
rga xa.vgp vcmi 1e8
rgna xa.vgn vcmi 1e8
rca xa.cmc vcmi 1e8
rgb xb.vgp vcmi 1e8
rgnb xb.vgn vcmi 1e8
rcb xb.cmc vcmi 1e8

.options gmin=1e-15
.csparam vcmv={vcm_v}
.control
let fail = 0
op
let cura = -i(va)
let curb = -i(vb)
if cura <= 0 | curb <= 0
  echo "switch_ron: no current through the gates"
  quit 1
end
let ra = 1e-3/cura
let rb = 1e-3/curb
let ron_p1_kohm = ra/2/1e3
let ron_p2_kohm = (rb - ra/2)/1e3
echo "ron_p1_kohm = $&ron_p1_kohm"
echo "ron_p2_kohm = $&ron_p2_kohm"
if ron_p1_kohm > 20 | ron_p2_kohm > 5
  echo "switch_ron: above target at vcm"
end

* over the bottom plates' range, vcm - 0.2 V to vcm + 0.2 V
let lo = vcmv - 0.2
let hi = vcmv + 0.2
dc vl $&lo $&hi 0.01
let rsa = 1e-3/(-i(va))
let rsb = 1e-3/(-i(vb))
let rp1 = rsa/2/1e3
let rp2 = (rsb - rsa/2)/1e3
let ron_p1_max_kohm = vecmax(rp1)
let ron_p2_max_kohm = vecmax(rp2)
echo "ron_p1_max_kohm = $&ron_p1_max_kohm"
echo "ron_p2_max_kohm = $&ron_p2_max_kohm"
quit 0
.endc
.end
