comp_offset: the comparator's input offset by bisection, one mismatch sample a run
.include blocks/comparator.sp

* each trial is one transient of four strobes: +big sets q high, the trial input vt is decided,
* -big sets q low, vt is decided again. both decisions high put the trip point below vt, both
* low above it; a split is a trial inside the latch's hysteresis, which ends the search there.
* reset keeps the sample's mismatch. vos_mv is the model's vos_c: d = sign(inp - inn + vos_c)
.param tclk=1953.125n t0=2u vcm_v={vdd/2} vt=0 big=30m span=30m

* supplies from 0 v; the loads on their own supply
vdd vdd 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vdd})

* clk as p1: 2 ns edges through 50 ohm
vclk clks 0 pulse(0 {vdd} {t0} 2n 2n {tclk/2-22n} {tclk})
rclk clks clk 50

* int2's outputs through 1 kohm; each level starts a quarter clock before its strobe
vid ids 0 pwl(0 0 {t0-tclk/4} {big} {t0+0.75*tclk} {big} {t0+0.75*tclk+2n} {vt}
+ {t0+1.75*tclk} {vt} {t0+1.75*tclk+2n} {-big} {t0+2.75*tclk} {-big} {t0+2.75*tclk+2n} {vt})
bip ips 0 v={vcm_v} + v(ids)/2
bin ins 0 v={vcm_v} - v(ids)/2
rip ips inp 1k
rin ins inn 1k
xwip inp 0 cparasitic c=15f
xwin inn 0 cparasitic c=15f

xdut vdd 0 inp inn clk q qb comparator
.include benches/comp_load.inc

.options method=gear reltol=1e-4 chgtol=1e-15
.csparam tclk={tclk}
.csparam t0={t0}
.csparam span={span}
.csparam tstop={t0+3.6*tclk}
.control
save v(q) v(qb) v(vdd)
let lo = -span
let hi = span
set s_lo = "$&lo"
set s_hi = "$&hi"
set s_split = 0
set s_found = 0

* trials: the two ends of the span first, then bisection to span/2^11 (about 15 uV)
let k = 0
while k < 13
  let lo = $s_lo
  let hi = $s_hi
  if k = 0
    let x = lo
  end
  if k = 1
    let x = hi
  end
  if k > 1
    let x = (lo + hi)/2
  end
  alterparam vt = $&x
  reset
  tran 0.2n $&tstop 0 5n
  let vsup = -1
  let qa = -1
  let qb_a = -1
  let qz = -1
  let qb_z = -1
  meas tran vsup find v(vdd) at=1.9u
  let ta = t0 + 1.5*tclk
  let tz = t0 + 3.5*tclk
  meas tran qa find v(q) at=$&ta
  meas tran qb_a find v(qb) at=$&ta
  meas tran qz find v(q) at=$&tz
  meas tran qb_z find v(qb) at=$&tz
  if vsup < 0.9 | qa < 0 | qz < 0
    echo "comp_offset: trial $&k not measured"
    quit 1
  end
  let v10 = 0.1*vsup
  let v90 = 0.9*vsup
  let da = 0
  let dz = 0
  if qa > v90 & qb_a < v10
    let da = 1
  end
  if qa < v10 & qb_a > v90
    let da = -1
  end
  if qz > v90 & qb_z < v10
    let dz = 1
  end
  if qz < v10 & qb_z > v90
    let dz = -1
  end
  if da = 0 | dz = 0
    echo "comp_offset: trial $&k at $&x V left q between the rails"
    quit 1
  end
  echo "trial $&k: input $&x V, decisions $&da $&dz"
  if k = 0 & (da > 0 | dz > 0)
    echo "comp_offset: the offset is beyond the span, low end"
    quit 1
  end
  if k = 1 & (da < 0 | dz < 0)
    echo "comp_offset: the offset is beyond the span, high end"
    quit 1
  end
  if k > 1
    if da > 0 & dz > 0
      set s_hi = "$&x"
    end
    if da < 0 & dz < 0
      set s_lo = "$&x"
    end
    if da ne dz
      set s_lo = "$&x"
      set s_hi = "$&x"
      set s_split = 1
      let k = 13
    end
  end
  let k = k + 1
end
let lo = $s_lo
let hi = $s_hi
let split = $s_split
let trip = (lo + hi)/2
let vos_mv = -trip*1e3
let band_uv = (hi - lo)*1e6
echo "vos_mv = $&vos_mv"
echo "band_uv = $&band_uv"
echo "split = $&split"
quit 0
.endc
.end
