clock generator: non-overlap, delays, edges, current and gating
.include blocks/clkgen.sp

.param tclk=1953.125n t0=2u

* supply, ramped from 0 v
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

* clk: 2 ns edges through 50 ohm, first rise at t0
vclk clks 0 pulse(0 {vdd} {t0} 2n 2n {tclk/2-2n} {tclk})
rclk clks clk 50

* mode and decision inputs: clocks 0-1 test=tsel=d=0, then clock 2+k takes d=k%2, tsel=(k/2)%2, test=k/4
* test and tsel change in mid phase 2, d 100 ns into phase 1 (as the comparator does)
vtest tests 0 pwl(0 0 {t0+5.75*tclk} 0 {t0+5.75*tclk+2n} {vdd})
vtsel tsels 0 pwl(0 0 {t0+3.75*tclk} 0 {t0+3.75*tclk+2n} {vdd} {t0+5.75*tclk} {vdd} {t0+5.75*tclk+2n} 0
+ {t0+7.75*tclk} 0 {t0+7.75*tclk+2n} {vdd})
vd ds 0 pwl(0 0 {t0+3*tclk+100n} 0 {t0+3*tclk+102n} {vdd} {t0+4*tclk+100n} {vdd} {t0+4*tclk+102n} 0
+ {t0+5*tclk+100n} 0 {t0+5*tclk+102n} {vdd} {t0+6*tclk+100n} {vdd} {t0+6*tclk+102n} 0
+ {t0+7*tclk+100n} 0 {t0+7*tclk+102n} {vdd} {t0+8*tclk+100n} {vdd} {t0+8*tclk+102n} 0
+ {t0+9*tclk+100n} 0 {t0+9*tclk+102n} {vdd})
rtest tests test 1k
rtsel tsels tsel 1k
rd ds d 1k

x1 vdd vss clk d test tsel p1 p1b p2 p2b p1d p1db sin sinb scm scmb st stb dp dpb dn dnb clkgen

* loads: top-plate switch gates 150 fF, bottom-plate gates 60 fF, 20 fF wire each
xc1 p1 vss cap_cmim w=10u l=10u
xc2 p1b vss cap_cmim w=10u l=10u
xc3 p2 vss cap_cmim w=10u l=10u
xc4 p2b vss cap_cmim w=10u l=10u
xc5 p1d vss cap_cmim w=6.3u l=6.3u
xc6 p1db vss cap_cmim w=6.3u l=6.3u
xc7 sin vss cap_cmim w=6.3u l=6.3u
xc8 sinb vss cap_cmim w=6.3u l=6.3u
xc9 scm vss cap_cmim w=6.3u l=6.3u
xc10 scmb vss cap_cmim w=6.3u l=6.3u
xc11 st vss cap_cmim w=6.3u l=6.3u
xc12 stb vss cap_cmim w=6.3u l=6.3u
xc13 dp vss cap_cmim w=6.3u l=6.3u
xc14 dpb vss cap_cmim w=6.3u l=6.3u
xc15 dn vss cap_cmim w=6.3u l=6.3u
xc16 dnb vss cap_cmim w=6.3u l=6.3u
xcp1 p1 vss cparasitic c=20f
xcp2 p1b vss cparasitic c=20f
xcp3 p2 vss cparasitic c=20f
xcp4 p2b vss cparasitic c=20f
xcp5 p1d vss cparasitic c=20f
xcp6 p1db vss cparasitic c=20f
xcp7 sin vss cparasitic c=20f
xcp8 sinb vss cparasitic c=20f
xcp9 scm vss cparasitic c=20f
xcp10 scmb vss cparasitic c=20f
xcp11 st vss cparasitic c=20f
xcp12 stb vss cparasitic c=20f
xcp13 dp vss cparasitic c=20f
xcp14 dpb vss cparasitic c=20f
xcp15 dn vss cparasitic c=20f
xcp16 dnb vss cparasitic c=20f

.option method=gear reltol=1e-4
.tran 1n 21.8u

.control
run
let tclk = 1953.125e-9
let t0 = 2e-6
meas tran vsup find v(vdd) at=1.9u
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let fail = 0

* timing in clock 1 (test=0, d=0: sin and dn carry the delayed phases)
let ta = t0 + tclk
let tb = t0 + 2*tclk
foreach name p1 p1d sin p2
  let t_{$name}_f = -1
  let t_{$name}_r = -1
end
let t_dn_f = -1
let t_p1_r2 = -1
meas tran t_p1_r when v(p1)=$&vh rise=1 td=$&ta
meas tran t_p1_f when v(p1)=$&vh fall=1 td=$&ta
meas tran t_p1d_f when v(p1d)=$&vh fall=1 td=$&ta
meas tran t_sin_f when v(sin)=$&vh fall=1 td=$&ta
meas tran t_p2_r when v(p2)=$&vh rise=1 td=$&ta
let tm = ta + tclk/2
meas tran t_dn_f when v(dn)=$&vh fall=1 td=$&tm
meas tran t_p1_r2 when v(p1)=$&vh rise=1 td=$&tb
if (t_p1_r < 0) | (t_p1_f < 0) | (t_p1d_f < 0) | (t_sin_f < 0) | (t_p2_r < 0) | (t_dn_f < 0) | (t_p1_r2 < 0)
  echo "error: a phase edge was not found"
  quit 1
end
let t_late1 = t_p1d_f
if t_sin_f > t_late1
  let t_late1 = t_sin_f
end
let gap1 = t_p2_r - t_late1
let gap2 = t_p1_r2 - t_dn_f
let early_ns = (t_p1d_f - t_p1_f)*1e9
let gap_ns = gap1*1e9
let gap_max_ns = gap2*1e9
if gap2 < gap1
  let gap_ns = gap2*1e9
  let gap_max_ns = gap1*1e9
end

* 10-90% edges on p1 and p2
let edge_ns = -1
foreach name p1 p2
  let tr = -1
  let tf = -1
  meas tran tr trig v($name) val=$&v10 rise=1 td=$&ta targ v($name) val=$&v90 rise=1 td=$&ta
  meas tran tf trig v($name) val=$&v90 fall=1 td=$&ta targ v($name) val=$&v10 fall=1 td=$&ta
  if (tr <= 0) | (tf <= 0)
    echo "error: edge of $name not measured"
    quit 1
  end
  if tr*1e9 > edge_ns
    let edge_ns = tr*1e9
  end
  if tf*1e9 > edge_ns
    let edge_ns = tf*1e9
  end
end

* mean supply current over clocks 1 and 2
let tc = t0 + 3*tclk
let iavg = 0
meas tran iavg avg i(vdd) from=$&ta to=$&tc
let i_ua = -iavg*1e6

* gating: clocks 2-9, every output sampled mid phase 1 and mid phase 2
let bad = 0
let k = 0
while k < 8
  let tp1 = t0 + (k+2)*tclk + tclk/4
  let tp2 = t0 + (k+2)*tclk + 3*tclk/4
  let lvl = -1
  meas tran lvl find v(test) at=$&tp1
  let vtest = lvl gt vh
  let lvl = -1
  meas tran lvl find v(tsel) at=$&tp1
  let vtsel = lvl gt vh
  let lvl = -1
  meas tran lvl find v(d) at=$&tp2
  let vd = lvl gt vh
  let e1_sin = 1 - vtest
  let e1_scm = vtest*(1 - vtsel)
  let e1_st = vtest*vtsel
  let e1_dp = 0
  let e1_dn = 0
  let e2_sin = 0
  let e2_scm = 0
  let e2_st = 0
  let e2_dp = vd
  let e2_dn = 1 - vd
  foreach name sin scm st dp dn
    let lvl = -1
    meas tran lvl find v($name) at=$&tp1
    let lvlb = -1
    meas tran lvlb find v({$name}b) at=$&tp1
    if (abs(lvl - vsup*e1_{$name}) > v10) | (abs(lvlb - vsup*(1 - e1_{$name})) > v10)
      let bad = bad + 1
      echo "gating: $name wrong in phase 1 of combination $&k"
    end
    let lvl = -1
    meas tran lvl find v($name) at=$&tp2
    let lvlb = -1
    meas tran lvlb find v({$name}b) at=$&tp2
    if (abs(lvl - vsup*e2_{$name}) > v10) | (abs(lvlb - vsup*(1 - e2_{$name})) > v10)
      let bad = bad + 1
      echo "gating: $name wrong in phase 2 of combination $&k"
    end
  end
  let k = k + 1
end
let gating_ok = bad eq 0

echo "gap_ns = $&gap_ns"
echo "early_ns = $&early_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "i_ua = $&i_ua"
echo "edge_ns = $&edge_ns"
echo "gating_ok = $&gating_ok"
.endc
.end
