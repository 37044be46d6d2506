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

xdut vdd 0 clk d test tsel p1 p1b p2 p2b p1d p1db sin sinb scm scmb st stb dp dpb dn dnb clkgen

* p1, p2: int1 top plates (4 x 2u), int2 top plates (4 x 1u), two cmfb (8 x 0.5u)
xl1a vcmi p1 vcmi 0 sg13_lv_nmos w=2u l=0.13u
xl1b vcmi p1 vcmi 0 sg13_lv_nmos w=2u l=0.13u
xl1c vcmi p1 vcmi 0 sg13_lv_nmos w=2u l=0.13u
xl1d vcmi p1 vcmi 0 sg13_lv_nmos w=2u l=0.13u
xl1e vcmi p1 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xl1f vcmi p1 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xl1g vcmi p1 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xl1h vcmi p1 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xl1i vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl1j vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl1k vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl1l vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl1m vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl1n vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl1o vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl1p vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
* p1 also strobes the comparator: tail and four reset devices
xl1q 0 p1 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xl1r vddl p1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xl1s vddl p1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xl1t vddl p1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xl1u vddl p1 vddl vddl sg13_lv_pmos w=0.5u l=0.13u
xl2a vcmi p2 vcmi 0 sg13_lv_nmos w=2u l=0.13u
xl2b vcmi p2 vcmi 0 sg13_lv_nmos w=2u l=0.13u
xl2c vcmi p2 vcmi 0 sg13_lv_nmos w=2u l=0.13u
xl2d vcmi p2 vcmi 0 sg13_lv_nmos w=2u l=0.13u
xl2e vcmi p2 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xl2f vcmi p2 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xl2g vcmi p2 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xl2h vcmi p2 vcmi 0 sg13_lv_nmos w=1u l=0.13u
xl2i vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl2j vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl2k vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl2l vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl2m vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl2n vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl2o vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u
xl2p vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u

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

* sin, scm, st: int1 sampling gates, 2u + 4u a side
xl7a vcm sin vcm 0 sg13_lv_nmos w=2u l=0.13u
xl7b vcm sin vcm 0 sg13_lv_nmos w=2u l=0.13u
xl8a vcm sinb vcm vddl sg13_lv_pmos w=4u l=0.13u ng=2
xl8b vcm sinb vcm vddl sg13_lv_pmos w=4u l=0.13u ng=2
xl9a vcm scm vcm 0 sg13_lv_nmos w=2u l=0.13u
xl9b vcm scm vcm 0 sg13_lv_nmos w=2u l=0.13u
xl10a vcm scmb vcm vddl sg13_lv_pmos w=4u l=0.13u ng=2
xl10b vcm scmb vcm vddl sg13_lv_pmos w=4u l=0.13u ng=2
xl11a vcm st vcm 0 sg13_lv_nmos w=2u l=0.13u
xl11b vcm st vcm 0 sg13_lv_nmos w=2u l=0.13u
xl12a vcm stb vcm vddl sg13_lv_pmos w=4u l=0.13u ng=2
xl12b vcm stb vcm vddl sg13_lv_pmos w=4u l=0.13u ng=2

* dp, dn: int1 dac gates 4u + 8u a side, int2's 1u + 2u
xl13a vcm dp vcm 0 sg13_lv_nmos w=4u l=0.13u ng=2
xl13b vcm dp vcm 0 sg13_lv_nmos w=4u l=0.13u ng=2
xl13c vcm dp vcm 0 sg13_lv_nmos w=1u l=0.13u
xl13d vcm dp vcm 0 sg13_lv_nmos w=1u l=0.13u
xl14a vcm dpb vcm vddl sg13_lv_pmos w=8u l=0.13u ng=4
xl14b vcm dpb vcm vddl sg13_lv_pmos w=8u l=0.13u ng=4
xl14c vcm dpb vcm vddl sg13_lv_pmos w=2u l=0.13u
xl14d vcm dpb vcm vddl sg13_lv_pmos w=2u l=0.13u
xl15a vcm dn vcm 0 sg13_lv_nmos w=4u l=0.13u ng=2
xl15b vcm dn vcm 0 sg13_lv_nmos w=4u l=0.13u ng=2
xl15c vcm dn vcm 0 sg13_lv_nmos w=1u l=0.13u
xl15d vcm dn vcm 0 sg13_lv_nmos w=1u l=0.13u
xl16a vcm dnb vcm vddl sg13_lv_pmos w=8u l=0.13u ng=4
xl16b vcm dnb vcm vddl sg13_lv_pmos w=8u l=0.13u ng=4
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

.options method=gear reltol=1e-4
.control
save v(clk) v(d) v(test) v(tsel) v(vdd) i(vdd) v(p1) v(p1b) v(p2) v(p2b) v(p1d) v(p1db)
+ v(sin) v(sinb) v(scm) v(scmb) v(st) v(stb) v(dp) v(dpb) v(dn) v(dnb)
tran 0.1n 21.7u
let tclk = 1953.125e-9
let t0 = 2e-6
let vsup = -1
meas tran vsup find v(vdd) at=1.9u
if vsup < 1
  echo "error: supply not up"
  quit 1
end
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup

* clock n (1-9): a = start, m = mid phase 1 (phase 2 starts near m + tclk/4)
* gap: strict, from the last switch of one family off (true falls or complement rises)
* to the first of the other on (p2 rises or p2b falls); early: p1 to p1d, sin/scm/st,
* p2 to dp/dn, the one nearest a bound of 3-8 ns
let gmin = 1
let gmax = 0
let emin = 1
let emax = 0
let ework = 0
let edge = 0
let bad = 0
let n = 1
while n < 10
  let ta = t0 + n*tclk
  let tm = ta + tclk/4
  let tq = ta + 3*tclk/4
  let te = ta + tclk
  let k = n - 2
  if n < 2
    let k = 0
  end
  let xtest = floor(k/4)
  let xtsel = floor(k/2) - 2*floor(k/4)
  let xd = k - 2*floor(k/2)
  if xtest = 0
    set g1 = sin
  else
    if xtsel = 0
      set g1 = scm
    else
      set g1 = st
    end
  end
  if xd = 1
    set g2 = dp
  else
    set g2 = dn
  end

* off and on edges of this clock
  foreach name p1 p1d $g1 p2 $g2
    let tx = -1
    let ty = -1
    meas tran tx when v($name)=$&vh fall=1 td=$&tm
    meas tran ty when v({$name}b)=$&vh rise=1 td=$&tm
    if (tx < 0) | (ty < 0)
      echo "error: clock $&n, $name not off"
      quit 1
    end
    let f_$name = tx
    if ty > tx
      let f_$name = ty
    end
  end
  foreach name p2 p1
    let tx = -1
    let ty = -1
    meas tran tx when v($name)=$&vh rise=1 td=$&tm
    meas tran ty when v({$name}b)=$&vh fall=1 td=$&tm
    if (tx < 0) | (ty < 0)
      echo "error: clock $&n, $name not on"
      quit 1
    end
    let o_$name = tx
    if ty < tx
      let o_$name = ty
    end
  end
  let off1 = f_p1
  if f_p1d > off1
    let off1 = f_p1d
  end
  let fg = f_{$g1}
  if fg > off1
    let off1 = fg
  end
  let off2 = f_p2
  let fg = f_{$g2}
  if fg > off2
    let off2 = fg
  end
  let gap1 = o_p2 - off1
  let gap2 = o_p1 - off2
  if (gap1 > tclk/4) | (gap2 > tclk/4) | (o_p1 < off2)
    echo "error: clock $&n, edges out of order"
    quit 1
  end
  foreach gv $&gap1 $&gap2
    if $gv < gmin
      let gmin = $gv
    end
    if $gv > gmax
      let gmax = $gv
    end
  end

* early: true phases only, 50% to 50%
  let tp1 = -1
  let tp2 = -1
  meas tran tp1 when v(p1)=$&vh fall=1 td=$&tm
  meas tran tp2 when v(p2)=$&vh fall=1 td=$&tm
  let tx = -1
  meas tran tx when v(p1d)=$&vh fall=1 td=$&tm
  let ea = tx - tp1
  let tx = -1
  meas tran tx when v($g1)=$&vh fall=1 td=$&tm
  let eb = tx - tp1
  let tx = -1
  meas tran tx when v($g2)=$&vh fall=1 td=$&tm
  let ec = tx - tp2
  foreach ev $&ea $&eb $&ec
    if $ev < emin
      let emin = $ev
    end
    if $ev > emax
      let emax = $ev
    end
  end

* 10-90% edges of every phase active in this clock, both ways
  foreach name p1 p1b p2 p2b p1d p1db $g1 {$g1}b $g2 {$g2}b
    let tr = -1
    let tf = -1
    meas tran tr trig v($name) val=$&v10 rise=1 td=$&ta targ v($name) val=$&v90 rise=1 td=$&ta
    meas tran tf trig v($name) val=$&v90 fall=1 td=$&ta targ v($name) val=$&v10 fall=1 td=$&ta
    if (tr <= 0) | (tf <= 0) | (tr > 50e-9) | (tf > 50e-9)
      echo "error: clock $&n, edge of $name not measured"
      quit 1
    end
    if tr > edge
      let edge = tr
    end
    if tf > edge
      let edge = tf
    end
  end

* gating: levels mid phase 1 and mid phase 2 of clocks 2-9
  if n > 1
    let ex_sin = 1 - xtest
    let ex_scm = xtest*(1 - xtsel)
    let ex_st = xtest*xtsel
    foreach name sin scm st
      let lv = -1
      let lvb = -1
      meas tran lv find v($name) at=$&tm
      meas tran lvb find v({$name}b) at=$&tm
      let ex = ex_{$name}
      if (abs(lv - vsup*ex) > v10) | (abs(lvb - vsup*(1 - ex)) > v10)
        let bad = bad + 1
        echo "gating: $name wrong in phase 1, test $&xtest tsel $&xtsel"
      end
      let lv = -1
      let lvb = -1
      meas tran lv find v($name) at=$&tq
      meas tran lvb find v({$name}b) at=$&tq
      if (lv > v10) | (lvb < v90)
        let bad = bad + 1
        echo "gating: $name on in phase 2, test $&xtest tsel $&xtsel"
      end
    end
    let ex_dp = xd
    let ex_dn = 1 - xd
    foreach name dp dn
      let lv = -1
      let lvb = -1
      meas tran lv find v($name) at=$&tq
      meas tran lvb find v({$name}b) at=$&tq
      let ex = ex_{$name}
      if (abs(lv - vsup*ex) > v10) | (abs(lvb - vsup*(1 - ex)) > v10)
        let bad = bad + 1
        echo "gating: $name wrong in phase 2, d $&xd"
      end
      let lv = -1
      let lvb = -1
      meas tran lv find v($name) at=$&tm
      meas tran lvb find v({$name}b) at=$&tm
      if (lv > v10) | (lvb < v90)
        let bad = bad + 1
        echo "gating: $name on in phase 1, d $&xd"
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
  echo "error: supply current not measured"
  quit 1
end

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
.endc
.end
