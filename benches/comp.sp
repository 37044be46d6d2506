comparator: decision time and sign for a 1 mV input at vcm, mean supply current at 512 kHz
.include blocks/comparator.sp

* clock n (1-8) strobes at t0 + (n-1)*tclk; the input signs run + - - + + - - +, so that each
* sign is decided after each sign; clock 1 only sets the latch from its power-up state.
* the run repeats with the input common mode 0.1 v below and above vcm (dcm)
.param tclk=1953.125n t0=2u dcm=0 vcm_v={vdd/2+dcm} dv=1m nclk=8

* supplies from 0 v; the loads on their own supply
vdd vdd 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vdd})

* clk as p1: 2 ns edges through 50 ohm, high for the phase-1 time
vclk clks 0 pulse(0 {vdd} {t0} 2n 2n {tclk/2-22n} {tclk})
rclk clks clk 50

* int2's outputs: the sign changes in mid phase 2, inputs through 1 kohm
vip ips 0 pwl(0 0 1u {vcm_v} {t0-tclk/4} {vcm_v} {t0-tclk/4+2n} {vcm_v+dv/2}
+ {t0+0.75*tclk} {vcm_v+dv/2} {t0+0.75*tclk+2n} {vcm_v-dv/2}
+ {t0+2.75*tclk} {vcm_v-dv/2} {t0+2.75*tclk+2n} {vcm_v+dv/2}
+ {t0+3.75*tclk} {vcm_v+dv/2} {t0+3.75*tclk+2n} {vcm_v+dv/2}) r={t0-tclk/4+2n}
vin ins 0 pwl(0 0 1u {vcm_v} {t0-tclk/4} {vcm_v} {t0-tclk/4+2n} {vcm_v-dv/2}
+ {t0+0.75*tclk} {vcm_v-dv/2} {t0+0.75*tclk+2n} {vcm_v+dv/2}
+ {t0+2.75*tclk} {vcm_v+dv/2} {t0+2.75*tclk+2n} {vcm_v-dv/2}
+ {t0+3.75*tclk} {vcm_v-dv/2} {t0+3.75*tclk+2n} {vcm_v-dv/2}) r={t0-tclk/4+2n}
rip ips inp 1k
rin ins inn 1k
xwip inp 0 cparasitic c=15f
xwin inn 0 cparasitic c=15f

xdut vdd 0 inp inn clk q qb comparator

.include benches/comp_load.inc

.options method=gear reltol=1e-4 chgtol=1e-15
.csparam tclk={tclk}
.csparam t0={t0}
.csparam nclk={nclk}
.csparam tstop={t0+nclk*tclk}
.control
save v(clk) v(inp) v(inn) v(q) v(qb) v(vdd) i(vdd)
set s_tpos = 0
set s_tneg = 0
set s_wrong = 0
set s_iavg = 1
foreach dcm 0 -0.1 0.1
alterparam dcm = $dcm
reset
tran 0.1n $&tstop 0 2n
let vsup = -1
meas tran vsup find v(vdd) at=1.9u
if vsup < 0.9
  echo "comp: supply not up"
  quit 1
end
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup

* strobe: clk at 50%; a flip is settled when q and qb are both past 10%/90% the right way.
* every clock: q and qb right from then (or from the strobe, if the sign repeats) to the
* next strobe, with no runt past 10%
let tpos = $s_tpos
let tneg = $s_tneg
let wrong = $s_wrong
let nflip = 0
let n = 2
while n <= nclk
  let ts0 = t0 + (n - 1)*tclk - 5n
  let tend = t0 + n*tclk - 5n
  let ts = -1
  meas tran ts when v(clk)=$&vh rise=1 td=$&ts0
  if (ts < ts0) | (ts > ts0 + 20n)
    echo "comp: clock $&n, strobe not found"
    quit 1
  end
  let m = n - 1 - 4*floor((n - 1)/4)
  let sgn = 1 - 2*((m gt 0.5) & (m lt 2.5))
  let mp = n - 2 - 4*floor((n - 2)/4)
  let sgnp = 1 - 2*((mp gt 0.5) & (mp lt 2.5))
  let th = ts
  if sgn = sgnp
    let tdec = ts
  else
    let qe = -1
    let qbe = -1
    let qs = -1
    let qbs = -1
    meas tran qe find v(q) at=$&tend
    meas tran qbe find v(qb) at=$&tend
    meas tran qs find v(q) at=$&ts
    meas tran qbs find v(qb) at=$&ts
    let tq = -1
    let tqb = -1
    if (sgn > 0) & (qe > v90) & (qbe < v10) & (qs < v10) & (qbs > v90)
      meas tran tq when v(q)=$&v90 rise=1 td=$&ts
      meas tran tqb when v(qb)=$&v10 fall=1 td=$&ts
    end
    if (sgn < 0) & (qe < v10) & (qbe > v90) & (qs > v90) & (qbs < v10)
      meas tran tq when v(q)=$&v10 fall=1 td=$&ts
      meas tran tqb when v(qb)=$&v90 rise=1 td=$&ts
    end
    let tdec = tq
    if tqb > tdec
      let tdec = tqb
    end
    if (tq < ts) | (tqb < ts)
      let tdec = tend
    end
    let th = tdec + 1n
  end
  let qmin = -1
  let qmax = 2
  let qbmin = -1
  let qbmax = 2
  if th < tend
    meas tran qmin min v(q) from=$&th to=$&tend
    meas tran qmax max v(q) from=$&th to=$&tend
    meas tran qbmin min v(qb) from=$&th to=$&tend
    meas tran qbmax max v(qb) from=$&th to=$&tend
  end
  let held = 0
  if sgn > 0
    let held = (qmin gt v90) & (qbmax lt v10)
  else
    let held = (qmax lt v10) & (qbmin gt v90)
  end
  if held < 1
    let wrong = wrong + 1
    echo "comp: common mode $dcm, clock $&n, sign $&sgn decided wrong, late or not held"
  else
    let td_ns = (tdec - ts)*1e9
    if sgn = sgnp
      echo "common mode $dcm, clock $&n: sign $&sgn held"
    else
      let nflip = nflip + 1
      echo "common mode $dcm, clock $&n: sign $&sgn, decided in $&td_ns ns"
    end
    if (sgn > 0) & (tdec - ts > tpos)
      let tpos = tdec - ts
    end
    if (sgn < 0) & (tdec - ts > tneg)
      let tneg = tdec - ts
    end
  end
  let n = n + 1
end
if nflip < 2
  let wrong = wrong + 1
end

* mean supply current over clocks 2 to nclk, at vcm
if $dcm = 0
  let ta = t0 + tclk
  let tb = t0 + nclk*tclk
  let iavg = 1
  meas tran iavg avg i(vdd) from=$&ta to=$&tb
  set s_iavg = "$&iavg"
end
set s_tpos = "$&tpos"
set s_tneg = "$&tneg"
set s_wrong = "$&wrong"
end

let tpos = $s_tpos
let tneg = $s_tneg
let wrong = $s_wrong
let iavg = $s_iavg
if iavg > 0
  echo "comp: supply current not measured"
  quit 1
end

let ok = wrong eq 0
let t_pos_ns = tpos*1e9
let t_neg_ns = tneg*1e9
let t_ns = t_pos_ns
if t_neg_ns > t_ns
  let t_ns = t_neg_ns
end
if ok < 1
  let t_ns = 1e3
end
let i_ua = -iavg*1e6
echo "t_ns = $&t_ns"
echo "t_pos_ns = $&t_pos_ns"
echo "t_neg_ns = $&t_neg_ns"
echo "i_ua = $&i_ua"
echo "ok = $&ok"
quit 0
.endc
.end
