hold: first integrator's held output across a chopper toggle, u1 at +1.7 and -1.7 full scale
.include blocks/int1.sp
.include blocks/bias.sp
.include benches/int1_bench.inc

* dn on even clocks (v = -1), dp on odd ones (v = +1). x = v moves no charge in phase 2, so u1
* holds; two ramp clocks of x - v = 1.7 polarity (clocks 2 and 4, or 3 and 5, after start-up
* clocks 0 and 1) take u1 to 1.7 FS (0.68 V differential), held from clock 6. the hold error of
* clock k is u1 settled in the next phase 1 (10 ns before p1 falls, where int2 samples it) minus
* u1 at the end of phase 2, before the toggle. the chopper reverses ota1's offset at each toggle
* (2 vos on the virtual ground), and the dac bit alternates with it, so its coupling into the
* virtual grounds alternates too; the mean of two successive errors takes that alternating part
* out and alt_mv prints it. the input changes mid phase 2
.param tclk=1953.125n t0=2u vcm_v={vdd/2} fs_v=0.4 held=0 polarity=1
.param xe={0.85*(polarity + 1) - 1} xo={1 - 0.85*(1 - polarity)}
vip ip_s 0 pwl(0 0 1u {vcm_v - fs_v/2}
+ {t0+700n} {vcm_v - fs_v/2} {t0+702n} {vcm_v + fs_v/2}
+ {t0+tclk+700n} {vcm_v + fs_v/2} {t0+tclk+702n} {vcm_v + xe*fs_v/2}
+ {t0+2*tclk+700n} {vcm_v + xe*fs_v/2} {t0+2*tclk+702n} {vcm_v + xo*fs_v/2}
+ {t0+3*tclk+700n} {vcm_v + xo*fs_v/2} {t0+3*tclk+702n} {vcm_v + xe*fs_v/2}
+ {t0+4*tclk+700n} {vcm_v + xe*fs_v/2} {t0+4*tclk+702n} {vcm_v + xo*fs_v/2}
+ {t0+5*tclk+700n} {vcm_v + xo*fs_v/2} {t0+5*tclk+702n} {vcm_v - fs_v/2}
+ {t0+6*tclk+700n} {vcm_v - fs_v/2} {t0+6*tclk+702n} {vcm_v + fs_v/2}
+ {t0+7*tclk+700n} {vcm_v + fs_v/2} {t0+7*tclk+702n} {vcm_v - fs_v/2}
+ {t0+8*tclk+700n} {vcm_v - fs_v/2}) r={t0+6*tclk+700n}
rip ip_s inp 1k
vin in_s 0 pwl(0 0 1u {vcm_v + fs_v/2}
+ {t0+700n} {vcm_v + fs_v/2} {t0+702n} {vcm_v - fs_v/2}
+ {t0+tclk+700n} {vcm_v - fs_v/2} {t0+tclk+702n} {vcm_v - xe*fs_v/2}
+ {t0+2*tclk+700n} {vcm_v - xe*fs_v/2} {t0+2*tclk+702n} {vcm_v - xo*fs_v/2}
+ {t0+3*tclk+700n} {vcm_v - xo*fs_v/2} {t0+3*tclk+702n} {vcm_v - xe*fs_v/2}
+ {t0+4*tclk+700n} {vcm_v - xe*fs_v/2} {t0+4*tclk+702n} {vcm_v - xo*fs_v/2}
+ {t0+5*tclk+700n} {vcm_v - xo*fs_v/2} {t0+5*tclk+702n} {vcm_v + fs_v/2}
+ {t0+6*tclk+700n} {vcm_v + fs_v/2} {t0+6*tclk+702n} {vcm_v - fs_v/2}
+ {t0+7*tclk+700n} {vcm_v - fs_v/2} {t0+7*tclk+702n} {vcm_v + fs_v/2}
+ {t0+8*tclk+700n} {vcm_v + fs_v/2}) r={t0+6*tclk+700n}
rin in_s inn 1k

.options method=gear reltol=1e-5
.csparam tstop={t0 + 13*tclk + 500n}
.csparam tclk={tclk}
.csparam t0={t0}
.control
set bench = hold
save v(u1p) v(u1n) v(cha) v(chb)
let worst = -1
let alt = 0
let fail = 0
let sign = 1
while sign > -2
  if sign < 0
    alterparam polarity=-1
    reset
  end
  tran 1n $&tstop 0 5n
  let vd = v(u1p) - v(u1n)

* u1 held at 1.7 FS with the sign asked for
  let tl = t0 + 7*tclk + 1340e-9
  let tl2 = tl + 30e-9
  let ul = -99
  meas tran ul avg vd from=$&tl to=$&tl2
  if ul = -99 | abs(ul) < 0.64 | abs(ul) > 0.72 | ul*sign < 0
    echo "$bench: u1 is $&ul V before the held clocks, not 1.7 FS of sign $&sign"
    let fail = 1
  end
  if sign > 0
    echo "u1_pos_v = $&ul"
  else
    echo "u1_neg_v = $&ul"
  end

* the chopper toggles between the two readings of each clock
  let k = 7
  let e = vector(6)
  while k <= 12
    let ta = t0 + k*tclk + 1340e-9
    let tb = ta + 30e-9
    let tc = t0 + (k + 1)*tclk + 360e-9
    let td = tc + 30e-9
    let ua = -99
    let ub = -99
    let ca = -99
    let cb = -99
    meas tran ua avg vd from=$&ta to=$&tb
    meas tran ub avg vd from=$&tc to=$&td
    meas tran ca avg v(cha) from=$&ta to=$&tb
    meas tran cb avg v(cha) from=$&tc to=$&td
    if ua = -99 | ub = -99 | ca = -99 | cb = -99
      echo "$bench: u1 or the chopper phase not measured in clock $&k"
      let fail = 1
    end
    if abs(ca - cb) < 0.5
      echo "$bench: the chopper did not toggle after clock $&k"
      let fail = 1
    end
    let e[k - 7] = ub - ua
    let k = k + 1
  end
  let k = 0
  while k < 5
    let pair = abs(e[k] + e[k + 1])/2
    if pair > worst
      let worst = pair
    end
    let half = abs(e[k] - e[k + 1])/2
    if half > alt
      let alt = half
    end
    let k = k + 1
  end
  let sign = sign - 2
end

let hold_mv = worst*1e3
let alt_mv = alt*1e3
echo "alt_mv = $&alt_mv"
if fail > 0 | worst < 0
  echo "$bench: failed"
  quit 1
end
echo "hold_mv = $&hold_mv"
quit 0
.endc
.end
