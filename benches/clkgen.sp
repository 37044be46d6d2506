clock generator: non-overlap, early phases, edges, current and gating
.include blocks/clkgen.sp

.param tclk=1953.125n t0=2u

* supplies from 0 v; the loads' wells and channels on their own sources
vdd vdd 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vdd})
vcm vcms 0 pwl(0 0 1u {vdd/2})
rcm vcms vcm 50
vcmi vcmis 0 pwl(0 0 1u 0.3)
rcmi vcmis vcmi 50

* clk: 2 ns edges through 50 ohm, first rise at t0
vclk clks 0 pulse(0 {vdd} {t0} 2n 2n {tclk/2-2n} {tclk})
rclk clks clk 50

* clocks 0-1 test=tsel=d=0; clock n = k+2 takes test=k/4, tsel=(k/2)%2, d=k%2
* test and tsel change in mid phase 2; d changes 20 ns after clk rises, near the comparator's
* decision (p1 rises 19-22 ns after clk), when dp and dn must already be off
vtest tests 0 pwl(0 0 {t0+5.75*tclk} 0 {t0+5.75*tclk+2n} {vdd})
vtsel tsels 0 pwl(0 0 {t0+3.75*tclk} 0 {t0+3.75*tclk+2n} {vdd} {t0+5.75*tclk} {vdd} {t0+5.75*tclk+2n} 0
+ {t0+7.75*tclk} 0 {t0+7.75*tclk+2n} {vdd})
vd ds 0 pwl(0 0 {t0+3*tclk+20n} 0 {t0+3*tclk+22n} {vdd} {t0+4*tclk+20n} {vdd} {t0+4*tclk+22n} 0
+ {t0+5*tclk+20n} 0 {t0+5*tclk+22n} {vdd} {t0+6*tclk+20n} {vdd} {t0+6*tclk+22n} 0
+ {t0+7*tclk+20n} 0 {t0+7*tclk+22n} {vdd} {t0+8*tclk+20n} {vdd} {t0+8*tclk+22n} 0
+ {t0+9*tclk+20n} 0 {t0+9*tclk+22n} {vdd})
rtest tests test 1k
rtsel tsels tsel 1k
rd ds d 1k
vchop chops 0 pwl(0 0 1u {vdd})
rchop chops chop 1k

xdut vdd 0 clk d test tsel p1 p1b p2 p2b p1d p1db sin sinb scm scmb st stb dp dpb dn dnb
+ chop cha chab chb chbb clkgen

* chopper phases: int1's input quad (2 x 1u nmos a phase), output quad (2 x 2u nmos, 2 x 4u pmos)
xlca1 vcmi cha vcmi 0 sg13_lv_nmos w=2u l=0.13u
xlca2 vcm cha vcm 0 sg13_lv_nmos w=4u l=0.13u
xlca3 vcm chab vcm vdd sg13_lv_pmos w=8u l=0.13u
xlcb1 vcmi chb vcmi 0 sg13_lv_nmos w=2u l=0.13u
xlcb2 vcm chb vcm 0 sg13_lv_nmos w=4u l=0.13u
xlcb3 vcm chbb vcm vdd sg13_lv_pmos w=8u l=0.13u
xwc1 cha 0 cparasitic c=25f
xwc2 chab 0 cparasitic c=25f
xwc3 chb 0 cparasitic c=25f
xwc4 chbb 0 cparasitic c=25f

* p1: top plates of int1 (2 x 2u) and int2 (2 x 1u), both cmfb (8 x 0.5u)
xl1a vcmi p1 vcmi 0 sg13_lv_nmos w=2u l=0.13u
xl1b vcmi p1 vcmi 0 sg13_lv_nmos w=2u l=0.13u
xl1c vcmi p1 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xl1d vcmi p1 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xl1e vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl1f vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl1g vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl1h vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl1i vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl1j vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl1k vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl1l vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
* p1 also strobes the comparator: tail and four reset devices
xl1q 0 p1 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xl1r vddl p1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xl1s vddl p1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xl1t vddl p1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xl1u vddl p1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u

* p2: the same switches of the other phase
xl2a vcmi p2 vcmi 0 sg13_lv_nmos w=2u l=0.13u
xl2b vcmi p2 vcmi 0 sg13_lv_nmos w=2u l=0.13u
xl2c vcmi p2 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xl2d vcmi p2 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xl2e vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl2f vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl2g vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl2h vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl2i vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl2j vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl2k vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl2l vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u

* p1b, p2b: the cmfb transmission gates (4 x 1u pmos)
xl3a vcm p1b vcm vddl sg13_lv_pmos w=1u l=0.13u
xl3b vcm p1b vcm vddl sg13_lv_pmos w=1u l=0.13u
xl3c vcm p1b vcm vddl sg13_lv_pmos w=1u l=0.13u
xl3d vcm p1b vcm vddl sg13_lv_pmos w=1u l=0.13u
xl4a vcm p2b vcm vddl sg13_lv_pmos w=1u l=0.13u
xl4b vcm p2b vcm vddl sg13_lv_pmos w=1u l=0.13u
xl4c vcm p2b vcm vddl sg13_lv_pmos w=1u l=0.13u
xl4d vcm p2b vcm vddl sg13_lv_pmos w=1u l=0.13u

* p1d: int2 sampling gates, 1u + 2u a side
xl5a vcm p1d vcm 0 sg13_lv_nmos w=1u l=0.13u
xl5b vcm p1d vcm 0 sg13_lv_nmos w=1u l=0.13u
xl6a vcm p1db vcm vddl sg13_lv_pmos w=2u l=0.13u
xl6b vcm p1db vcm vddl sg13_lv_pmos w=2u l=0.13u

* sin, scm, st: int1 sampling gates, 4u + 8u a side
xl7a vcm sin vcm 0 sg13_lv_nmos w=4u l=0.13u ng=4
xl7b vcm sin vcm 0 sg13_lv_nmos w=4u l=0.13u ng=4
xl8a vcm sinb vcm vddl sg13_lv_pmos w=8u l=0.13u ng=4
xl8b vcm sinb vcm vddl sg13_lv_pmos w=8u l=0.13u ng=4
xl9a vcm scm vcm 0 sg13_lv_nmos w=4u l=0.13u ng=4
xl9b vcm scm vcm 0 sg13_lv_nmos w=4u l=0.13u ng=4
xl10a vcm scmb vcm vddl sg13_lv_pmos w=8u l=0.13u ng=4
xl10b vcm scmb vcm vddl sg13_lv_pmos w=8u l=0.13u ng=4
xl11a vcm st vcm 0 sg13_lv_nmos w=4u l=0.13u ng=4
xl11b vcm st vcm 0 sg13_lv_nmos w=4u l=0.13u ng=4
xl12a vcm stb vcm vddl sg13_lv_pmos w=8u l=0.13u ng=4
xl12b vcm stb vcm vddl sg13_lv_pmos w=8u l=0.13u ng=4

* dp, dn: int1 dac gates 12u + 24u a side, int2's 1u + 2u
xl13a vcm dp vcm 0 sg13_lv_nmos w=12u l=0.13u ng=6
xl13b vcm dp vcm 0 sg13_lv_nmos w=12u l=0.13u ng=6
xl13c vcm dp vcm 0 sg13_lv_nmos w=1u l=0.13u
xl13d vcm dp vcm 0 sg13_lv_nmos w=1u l=0.13u
xl14a vcm dpb vcm vddl sg13_lv_pmos w=24u l=0.13u ng=12
xl14b vcm dpb vcm vddl sg13_lv_pmos w=24u l=0.13u ng=12
xl14c vcm dpb vcm vddl sg13_lv_pmos w=2u l=0.13u
xl14d vcm dpb vcm vddl sg13_lv_pmos w=2u l=0.13u
xl15a vcm dn vcm 0 sg13_lv_nmos w=12u l=0.13u ng=6
xl15b vcm dn vcm 0 sg13_lv_nmos w=12u l=0.13u ng=6
xl15c vcm dn vcm 0 sg13_lv_nmos w=1u l=0.13u
xl15d vcm dn vcm 0 sg13_lv_nmos w=1u l=0.13u
xl16a vcm dnb vcm vddl sg13_lv_pmos w=24u l=0.13u ng=12
xl16b vcm dnb vcm vddl sg13_lv_pmos w=24u l=0.13u ng=12
xl16c vcm dnb vcm vddl sg13_lv_pmos w=2u l=0.13u
xl16d vcm dnb vcm vddl sg13_lv_pmos w=2u l=0.13u

* wires: phases across both integrators
xw1 p1 0 cparasitic c=50f
xw2 p1b 0 cparasitic c=50f
xw3 p2 0 cparasitic c=50f
xw4 p2b 0 cparasitic c=50f
xw5 p1d 0 cparasitic c=20f
xw6 p1db 0 cparasitic c=20f
xw7 sin 0 cparasitic c=20f
xw8 sinb 0 cparasitic c=20f
xw9 scm 0 cparasitic c=20f
xw10 scmb 0 cparasitic c=20f
xw11 st 0 cparasitic c=20f
xw12 stb 0 cparasitic c=20f
xw13 dp 0 cparasitic c=40f
xw14 dpb 0 cparasitic c=40f
xw15 dn 0 cparasitic c=40f
xw16 dnb 0 cparasitic c=40f
* d: the comparator's output wire
xw17 d 0 cparasitic c=15f

.options method=gear reltol=1e-4 chgtol=1e-15
.csparam tclk={tclk}
.csparam t0={t0}
.csparam tstop={t0+10.3*tclk}
.control
save v(clk) v(d) v(test) v(tsel) v(vdd) i(vdd) v(p1) v(p1b) v(p2) v(p2b) v(p1d) v(p1db)
+ v(sin) v(sinb) v(scm) v(scmb) v(st) v(stb) v(dp) v(dpb) v(dn) v(dnb)
+ v(cha) v(chab) v(chb) v(chbb) v(xdut.p2d)
tran 0.1n $&tstop 0 1n
let vsup = -1
meas tran vsup find v(vdd) at=1.9u
if vsup < 0.9
  echo "clkgen: supply not up"
  quit 1
end
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup

* clock n (1-9) starts when clk rises at ta; tm and tq are mid phase 1 and mid phase 2; g1 is
* the sampling phase and g2 the dac phase that clock n should switch on.
* gap: from the last switch of one phase off (a true phase falling or its complement rising)
* to the first switch of the other phase on; early: p1 to p1d and g1, p2 to g2, 50% to 50%
let gmin = 1
let gmax = 0
let emin = 1
let emax = 0
let edge = 0
let bad = 0
let n = 1
while n < 10
  let ta = t0 + n*tclk
  let tm = ta + tclk/4
  let th = ta + tclk/2
  let tq = ta + 3*tclk/4
  let te = ta + tclk
  let k = n - 2
  if n < 2
    let k = 0
  end
  let xtest = floor(k/4)
  let xtsel = floor(k/2) - 2*floor(k/4)
  let xd = k - 2*floor(k/2)
  set g1 = sin
  set g1b = sinb
  if xtest > 0
    set g1 = scm
    set g1b = scmb
    if xtsel > 0
      set g1 = st
      set g1b = stb
    end
  end
  set g2 = dn
  set g2b = dnb
  if xd > 0
    set g2 = dp
    set g2b = dpb
  end

* a gated phase that is not on where it should be is counted under gating below; its edges
* are then left out here, and p1d or p2 stands in for it
  let l1 = -1
  let l1b = 2
  let l2 = -1
  let l2b = 2
  meas tran l1 find v($g1) at=$&tm
  meas tran l1b find v($g1b) at=$&tm
  meas tran l2 find v($g2) at=$&tq
  meas tran l2b find v($g2b) at=$&tq
  if (l1 < v90) | (l1b > v10)
    set g1 = p1d
    set g1b = p1db
  end
  let real2 = 1
  if (l2 < v90) | (l2b > v10)
    set g2 = p2
    set g2b = p2b
    let real2 = 0
  end

* phase 1 off, phase 2 on
  let off1 = 0
  foreach name p1 p1d $g1
    let tx = -1
    meas tran tx when v($name)=$&vh fall=1 td=$&tm
    if tx > off1
      let off1 = tx
    end
  end
  foreach name p1b p1db $g1b
    let tx = -1
    meas tran tx when v($name)=$&vh rise=1 td=$&tm
    if tx > off1
      let off1 = tx
    end
  end
  let tx = -1
  let ty = -1
  meas tran tx when v(p2)=$&vh rise=1 td=$&tm
  meas tran ty when v(p2b)=$&vh fall=1 td=$&tm
  let on2 = tx
  if ty < on2
    let on2 = ty
  end

* phase 2 off, phase 1 of the next clock on
  let off2 = 0
  foreach name p2 $g2
    let tx = -1
    meas tran tx when v($name)=$&vh fall=1 td=$&tq
    if tx > off2
      let off2 = tx
    end
  end
  foreach name p2b $g2b
    let tx = -1
    meas tran tx when v($name)=$&vh rise=1 td=$&tq
    if tx > off2
      let off2 = tx
    end
  end
  let tx = -1
  let ty = -1
  meas tran tx when v(p1)=$&vh rise=1 td=$&tq
  meas tran ty when v(p1b)=$&vh fall=1 td=$&tq
  let on1 = tx
  if ty < on1
    let on1 = ty
  end
  if (off1 < tm) | (on2 < tm) | (off1 > tq) | (on2 > tq) | (off2 < tq) | (on1 < tq) | (on1 > te + tclk/4)
    echo "clkgen: clock $&n, phase edges out of place"
    quit 1
  end
  let gap1 = on2 - off1
  let gap2 = on1 - off2
  let gap1_ns = gap1*1e9
  let gap2_ns = gap2*1e9
  echo "clock $&n ($g1, $g2): gap 1 to 2 $&gap1_ns ns, gap 2 to 1 $&gap2_ns ns"
  if gap1 < gmin
    let gmin = gap1
  end
  if gap2 < gmin
    let gmin = gap2
  end
  if gap1 > gmax
    let gmax = gap1
  end
  if gap2 > gmax
    let gmax = gap2
  end

* early: the sampling phases against p1, the dac phase against p2
  let tp1 = -1
  let tp2 = -1
  meas tran tp1 when v(p1)=$&vh fall=1 td=$&tm
  meas tran tp2 when v(p2)=$&vh fall=1 td=$&tq
  foreach name p1d $g1
    let tx = -1
    meas tran tx when v($name)=$&vh fall=1 td=$&tm
    let ev = tx - tp1
    if ev < emin
      let emin = ev
    end
    if ev > emax
      let emax = ev
    end
  end
  let tx = -1
  meas tran tx when v($g2)=$&vh fall=1 td=$&tq
  let ev = tx - tp2
  if (real2 > 0) & (ev < emin)
    let emin = ev
  end
  if (real2 > 0) & (ev > emax)
    let emax = ev
  end

* 10-90% edges of every output that switches in this clock (the dac phase's from mid clock)
  let i = 0
  foreach name p1 p1b p2 p2b p1d p1db $g1 $g1b $g2 $g2b
    let i = i + 1
    let tx = ta
    if i > 8
      let tx = th
    end
    let tr = -1
    let tf = -1
    meas tran tr trig v($name) val=$&v10 rise=1 td=$&tx targ v($name) val=$&v90 rise=1 td=$&tx
    meas tran tf trig v($name) val=$&v90 fall=1 td=$&tx targ v($name) val=$&v10 fall=1 td=$&tx
    if (tr <= 0) | (tf <= 0) | (tr > 50e-9) | (tf > 50e-9)
      echo "clkgen: clock $&n, edge of $name not measured"
      quit 1
    end
    if tr > edge
      let edge = tr
    end
    if tf > edge
      let edge = tf
    end
  end

* gating, clocks 2-9: levels mid phase, and no runt while a phase must stay off
* (sampling phases from p2 rising to the next p1 rising, dac phases from p1 rising to p2 rising)
  if n > 1
    let tp1r = -1
    meas tran tp1r when v(p1)=$&vh rise=1 td=$&ta
    let ex_sin = 1 - xtest
    let ex_scm = xtest*(1 - xtsel)
    let ex_st = xtest*xtsel
    let ex_dp = xd
    let ex_dn = 1 - xd
    let ex_sinb = 1 - ex_sin
    let ex_scmb = 1 - ex_scm
    let ex_stb = 1 - ex_st
    let ex_dpb = 1 - ex_dp
    let ex_dnb = 1 - ex_dn
    foreach name sin sinb scm scmb st stb
      let lv = -1
      meas tran lv find v($name) at=$&tm
      let ex = ex_$name
      if abs(lv - vsup*ex) > v10
        let bad = bad + 1
        echo "gating: clock $&n, $name wrong in phase 1 (test $&xtest tsel $&xtsel)"
      end
    end
    foreach name dp dpb dn dnb
      let lv = -1
      meas tran lv find v($name) at=$&tq
      let ex = ex_$name
      if abs(lv - vsup*ex) > v10
        let bad = bad + 1
        echo "gating: clock $&n, $name wrong in phase 2 (d $&xd)"
      end
    end
    foreach name sin scm st p1d
      let mx = 2
      meas tran mx max v($name) from=$&on2 to=$&on1
      if mx > v10
        let bad = bad + 1
        echo "gating: clock $&n, $name not off in phase 2 (peak $&mx V)"
      end
    end
    foreach name sinb scmb stb p1db
      let mn = -1
      meas tran mn min v($name) from=$&on2 to=$&on1
      if mn < v90
        let bad = bad + 1
        echo "gating: clock $&n, $name not off in phase 2 (dip $&mn V)"
      end
    end
    foreach name dp dn
      let mx = 2
      meas tran mx max v($name) from=$&tp1r to=$&on2
      if mx > v10
        let bad = bad + 1
        echo "gating: clock $&n, $name not off in phase 1 (peak $&mx V)"
      end
    end
    foreach name dpb dnb
      let mn = -1
      meas tran mn min v($name) from=$&tp1r to=$&on2
      if mn < v90
        let bad = bad + 1
        echo "gating: clock $&n, $name not off in phase 1 (dip $&mn V)"
      end
    end
  end
  let n = n + 1
end

* mean supply current over clocks 2-9
let ta = t0 + 2*tclk
let tb = t0 + 10*tclk
let iavg = 1
meas tran iavg avg i(vdd) from=$&ta to=$&tb
if iavg > 0
  echo "clkgen: supply current not measured"
  quit 1
end

* chopper: two toggles after p2d falls, one each way. a side's gates are off when its nmos phase
* has fallen and its pmos phase risen, on when either has moved
let cbbm = 1
let tfrom = t0 + 3*tclk
let k = 0
while k < 2
  let tpf = -1
  let tp1 = -1
  let tf1 = -1
  let tf2 = -1
  let tm1 = -1
  let tm2 = -1
  meas tran tpf when v(xdut.p2d)=vh fall=1 from=$&tfrom
  meas tran tp1 when v(p1)=vh rise=1 from=$&tpf
  if k = 0
    meas tran tf1 when v(cha)=vh fall=1 from=$&tpf
    meas tran tf2 when v(chab)=vh rise=1 from=$&tpf
    meas tran tm1 when v(chb)=vh rise=1 from=$&tpf
    meas tran tm2 when v(chbb)=vh fall=1 from=$&tpf
  else
    meas tran tf1 when v(chb)=vh fall=1 from=$&tpf
    meas tran tf2 when v(chbb)=vh rise=1 from=$&tpf
    meas tran tm1 when v(cha)=vh rise=1 from=$&tpf
    meas tran tm2 when v(chab)=vh fall=1 from=$&tpf
  end
  if tpf < 0 | tp1 < 0 | tf1 < 0 | tf2 < 0 | tm1 < 0 | tm2 < 0
    echo "clkgen: chopper toggle $&k not measured"
    quit 1
  end
  let tbreak = max(tf1, tf2)
  let tmake = min(tm1, tm2)
  let cbbm = min(cbbm, tmake - tbreak)
  let tfrom = tp1 + 100n
  let k = k + 1
end
let chop_bbm_ns = cbbm*1e9

let gap_ns = gmin*1e9
let gap_max_ns = gmax*1e9
let early_ns = emin*1e9
if (8e-9 - emax) < (emin - 3e-9)
  let early_ns = emax*1e9
end
let early_min_ns = emin*1e9
let early_max_ns = emax*1e9
let edge_ns = edge*1e9
let i_ua = -iavg*1e6
let gating_ok = bad eq 0
echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "early_ns = $&early_ns"
echo "early_min_ns = $&early_min_ns"
echo "early_max_ns = $&early_max_ns"
echo "edge_ns = $&edge_ns"
echo "i_ua = $&i_ua"
echo "gating_ok = $&gating_ok"
echo "chop_bbm_ns = $&chop_bbm_ns"
quit 0
.endc
.end
