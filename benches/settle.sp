settle: first integrator, full-scale step, 0.1% settling from the start of phase 2
.include blocks/int1.sp
.include blocks/bias.sp
.include benches/int1_bench.inc

.param tclk=1953.125n t0=2u vcm_v={vdd/2} fs_v=0.4 held=0 nstep=12

* full-scale input through 1 kohm, changing mid phase 2: x = 0, then -1, +1, -1 ...
* with dn on even clocks and dp on odd ones, every clock steps u1 by 0.2 V a side
vip ip_s 0 pwl(0 0 1u {vcm_v} {t0+700n} {vcm_v} {t0+702n} {vcm_v - fs_v/2} {t0+tclk+700n} {vcm_v - fs_v/2}
+ {t0+tclk+702n} {vcm_v + fs_v/2} {t0+2*tclk+700n} {vcm_v + fs_v/2} {t0+2*tclk+702n} {vcm_v - fs_v/2}
+ {t0+3*tclk+700n} {vcm_v - fs_v/2}) r={t0+tclk+700n}
rip ip_s inp 1k
vin in_s 0 pwl(0 0 1u {vcm_v} {t0+700n} {vcm_v} {t0+702n} {vcm_v + fs_v/2} {t0+tclk+700n} {vcm_v + fs_v/2}
+ {t0+tclk+702n} {vcm_v - fs_v/2} {t0+2*tclk+700n} {vcm_v - fs_v/2} {t0+2*tclk+702n} {vcm_v + fs_v/2}
+ {t0+3*tclk+700n} {vcm_v + fs_v/2}) r={t0+tclk+700n}
rin in_s inn 1k

.options method=gear
.csparam tstop={t0 + (nstep+2)*tclk}
.csparam tclk={tclk}
.csparam t0={t0}
.csparam nstep={nstep}
.control
save v(u1p) v(u1n) v(xdut.vgp) v(xdut.vgn) i(vdd)
tran 0.5n $&tstop 0 2n
let vd = v(u1p) - v(u1n)
* for the datasheet's settling plot (doc/plots.py)
wrdata settle_wave.txt vd
let avid = abs(v(xdut.vgn) - v(xdut.vgp))
let fail = 0
let tworst = -1
let sworst = -1
let lworst = -1
let vstep = 0

* two steps: falling (clock nstep - 1) and rising (clock nstep); report the worse
let k = nstep - 1
while k <= nstep
  let ts = t0 + k*tclk + 426e-9
  let te = t0 + k*tclk + 1375e-9
  let v0 = -99
  let v1 = -99
  meas tran v0 find vd at=$&ts
  meas tran v1 find vd at=$&te
  let step = v1 - v0
  if abs(step) < 0.3 | abs(step) > 0.5
    echo "settle: step of clock $&k is $&step V, not the 0.4 V of a full-scale step"
    let fail = 1
  end
  let vstep = step
  let errn = abs(vd - v1)/abs(step)
  let tset = -1
  meas tran tset when errn=1e-3 cross=last from=$&ts to=$&te
  if tset < ts
    echo "settle: no 0.1% crossing in clock $&k"
    let fail = 1
  end
* slewing: the pair's differential input beyond 60 mV, where one side holds over 80% of the tail
  let vidmax = 0
  meas tran vidmax max avid from=$&ts to=$&te
  let tsl = ts
  if vidmax > 0.06
    meas tran tsl when avid=0.06 cross=last from=$&ts to=$&te
  end
  let t_ns = (tset - ts)*1e9
  let s_ns = (tsl - ts)*1e9
  if t_ns > tworst
    let tworst = t_ns
    let sworst = s_ns
    let lworst = t_ns - s_ns
  end
  let k = k + 1
end

let idd = -mean(i(vdd))
if tworst <= 0 | sworst < 0 | lworst < 0
  let fail = 1
end
echo "t_ns = $&tworst"
echo "t_slew_ns = $&sworst"
echo "t_lin_ns = $&lworst"
if fail > 0
  echo "settle: failed"
  quit 1
end
quit 0
.endc
.end
