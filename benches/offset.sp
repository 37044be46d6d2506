offset: input-referred offset of the first integrator from a clocked transient
.include blocks/int1.sp
.include blocks/bias.sp
.include benches/int1_bench.inc

* int1 converts x = 0 (inputs at vcm through 1 kohm) with the dac alternating: dn on even clocks,
* dp on odd ones, so the dac's charge cancels over every two clocks. each clock moves u1 by
* (c1/c2)(x + vos), where vos is everything that acts as an input (ota1's offset, the top-plate
* switches' injection, the cmfb's): vos = (u1(k0 + n) - u1(k0))/(n c1/c2), u1 taken at the end of
* phase 2 of dp clocks, once int1 has left its start-up. from power-up at ss_cold the outputs stay
* low for about two clocks, and when they rise c2 lifts the virtual grounds' common mode 0.2-0.3 v
* above vcmi, far beyond ota1's input range (vcmi +- 50 mv); it relaxes through c1's top plates
* over about eight clocks (k0 = 3 read offsets of several mv at ss_cold, note: offset bench read start-up), so
* k0 = 9 and the bench refuses a start, chopped or held, whose virtual grounds are still over 50 mv
* from vcmi. a leak of int1 of l a clock (u1 losing l of itself) adds about 2 l m to the figure,
* m being u1's mean over a dp and a dn clock, which the bench prints (u1_mean_mv): at ota1's gain
* alone (l ~ 0.0004) under 0.05 mv for the |m| up to 54 mv seen at tt; the drawn int1's own leak
* is not yet measured by a bench of the project. mismatch: signoff loads the kit's _mismatch sections (every sg13_lv
* device draws its own vth and mobility, mm_ok = 1 by default) with a fixed seed per sample. the
* chopper toggles, and an even number of clocks cancels its alternating part
.param tclk=1953.125n t0=2u vcm_v={vdd/2} fs_v=0.4 held=0 k0=9 n=4 ratio=0.5
rip vcm inp 1k
rin vcm inn 1k

.options method=gear reltol=1e-4 rshunt=1e12
.csparam tstop={t0 + (k0 + n)*tclk + 1400n}
.csparam tclk={tclk}
.csparam t0={t0}
.csparam k0={k0}
.csparam n={n}
.csparam ratio={ratio}
.csparam vddv={vdd}
.control
save v(u1p) v(u1n) v(xdut.vgp) v(xdut.vgn) v(vcmi)
* rshunt (1e12 ohm from every node) gives the solver a path at nodes that nothing holds while the
* supply ramps: without it one ss_cold mismatch sample stopped with timestep too small at 513 ns.
* at the virtual grounds it draws 0.3 pa, under 2 uv of u1 over the run; the sample reads the same
* within 1 uv as with a 2 ns step bound, which costs about half again the time
tran 1n $&tstop 0 5n
let vd = v(u1p) - v(u1n)
let ocm = (v(u1p) + v(u1n))/2
let ta = t0 + k0*tclk + 1350n
let tb = t0 + (k0 + n)*tclk + 1350n
let ua = -99
let ub = -99
let ca = -99
let cb = -99
let ta2 = ta + 20n
let tb2 = tb + 20n
meas tran ua avg vd from=$&ta to=$&ta2
meas tran ub avg vd from=$&tb to=$&tb2
meas tran ca avg ocm from=$&ta to=$&ta2
meas tran cb avg ocm from=$&tb to=$&tb2
* the dn clock after k0, for u1's mean over a dp and a dn clock (the leak's share, above)
let tm = ta + tclk
let tm2 = tm + 20n
let um = -99
meas tran um avg vd from=$&tm to=$&tm2
let vgcm = (v(xdut.vgp) + v(xdut.vgn))/2 - v(vcmi)
let ga = -99
meas tran ga avg vgcm from=$&ta to=$&ta2
if ua < -1 | ub < -1 | um < -1 | ga < -1 | ca < 0.1 | cb < 0.1 | ca > vddv - 0.1 | cb > vddv - 0.1
  echo "offset: u1 or the virtual grounds not measured, or u1's common mode at a rail"
  quit 1
end
if abs(ga) > 0.05
  let ga_mv = ga*1e3
  echo "offset: int1 still in its start-up at clock k0 (virtual grounds $&ga_mv mV from vcmi)"
  quit 1
end
if abs(ub) > 0.5
  echo "offset: u1 ran beyond 0.5 V differential"
  quit 1
end
* figures are kept as strings and printed only once both runs have passed their checks
let vos_mv = (ub - ua)/(n*ratio)*1e3
let ua_mv = ua*1e3
let ub_mv = ub*1e3
let mean_mv = (ua + um)/2*1e3
let ga_mv = ga*1e3
set s_vos = "$&vos_mv"
set s_ua = "$&ua_mv"
set s_ub = "$&ub_mv"
set s_mean = "$&mean_mv"
set s_cm = "$&cb"
set s_ga = "$&ga_mv"

* the same sample with the chopper held straight, for the unchopped figure beside it
set s_ta = "$&ta"
set s_ta2 = "$&ta2"
set s_tb = "$&tb"
set s_tb2 = "$&tb2"
alterparam chop_on=0
reset
tran 1n $&tstop 0 5n
let vd = v(u1p) - v(u1n)
let vgcm = (v(xdut.vgp) + v(xdut.vgn))/2 - v(vcmi)
let ua0 = -99
let ub0 = -99
let ga0 = -99
meas tran ua0 avg vd from=$s_ta to=$s_ta2
meas tran ub0 avg vd from=$s_tb to=$s_tb2
meas tran ga0 avg vgcm from=$s_ta to=$s_ta2
if ua0 < -1 | ub0 < -1 | ga0 < -1 | abs(ub0) > 0.5
  echo "offset: u1 or the virtual grounds not measured with the chopper held, or u1 beyond 0.5 V"
  quit 1
end
if abs(ga0) > 0.05
  echo "offset: int1 still in its start-up at clock k0 with the chopper held"
  quit 1
end
let vos_unchopped_mv = (ub0 - ua0)/(n*ratio)*1e3
echo "vg_cm_start_mv = $s_ga"
echo "u1_start_mv = $s_ua"
echo "u1_end_mv = $s_ub"
echo "u1_mean_mv = $s_mean"
echo "u1_cm_v = $s_cm"
echo "vos_mv = $s_vos"
echo "vos_unchopped_mv = $&vos_unchopped_mv"
quit 0
.endc
.end
